Tank with the bondwire typed into the deck
.include benches/tank.spice
Vct ct 0 1.2
Lp ct tankp 0.4n
Ln ct tankn {lbond}
Ctank tankp tankn 1p
.end
