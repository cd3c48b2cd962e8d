* Stand-ins for the cell bench: the attenuation state reflects more than the reference state
.subckt step8db rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 52.84448 : 0.001}
Cseries rfin rfout {attenuate ? 1e-13 : 1e-18}
Rshunt1 rfin vss r={attenuate ? 80 : 1e12}
Rshunt2 rfout vss r={attenuate ? 80 : 1e12}
.ends step8db

.subckt step4db rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 52.84448 : 0.001}
Cseries rfin rfout {attenuate ? 3e-13 : 1e-18}
Rshunt1 rfin vss r={attenuate ? 80 : 1e12}
Rshunt2 rfout vss r={attenuate ? 80 : 1e12}
.ends step4db

.subckt step4db_nocorr rfin rfout c cb vdd vss
Rseries rfin rfout r={attenuate ? 52.84448 : 0.001}
Rshunt1 rfin vss r={attenuate ? 80 : 1e12}
Rshunt2 rfout vss r={attenuate ? 80 : 1e12}
.ends step4db_nocorr
