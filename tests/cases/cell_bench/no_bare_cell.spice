* Stand-in for the cell bench without its second cell, which must fail
.subckt step8db rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 52.84448 : 10}
Rshunt1 rfin vss r={attenuate ? 116.1425 : 1e12}
Rshunt2 rfout vss r={attenuate ? 116.1425 : 1e12}
.ends step8db
