# Parameter file cut off inside a table header
[kit]
name = "ihp-sg13g2"

[tank
bondwire_nh = 0.8
