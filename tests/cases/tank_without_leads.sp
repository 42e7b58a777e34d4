Tank with the bondwire from the parameters and no leads
.include benches/tank.spice
Vct ct 0 1.2
Lp ct bondp {lbond}
Rp bondp tankp {rbond}
Ln ct bondn {lbond}
Rn bondn tankn {rbond}
Ctank tankp tankn 1p
.end
