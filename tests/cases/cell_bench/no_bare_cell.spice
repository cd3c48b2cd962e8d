* Stand-ins for the cell bench without the bare 4 dB cell, which must fail
.subckt step8db rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 52.84448 : 10}
Rshunt1 rfin vss r={attenuate ? 116.1425 : 1e12}
Rshunt2 rfout vss r={attenuate ? 116.1425 : 1e12}
.ends step8db

.subckt step4db rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 23.85 : 0.001}
Rshunt1 rfin vss r={attenuate ? 220.97 : 1e12}
Rshunt2 rfout vss r={attenuate ? 220.97 : 1e12}
.ends step4db
