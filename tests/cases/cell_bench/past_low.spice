* Stand-ins for the cell bench just past the lower limits: 7.86 dB step, phase step below -2 deg, and 0.51 dB reference loss
.subckt step8db rfin rfout c cb vdd vss

* INPUT MATCH AND INCIDENT WAVE
Vsense rfin in 0
Bwave wave vss V = 0.5*(V(rfin) + 50*I(Vsense))
Bin in vss I = V(in)/(V(c) > V(cb) ? 60 : 29.74)

* ALL-PASS OF EACH STATE, 2 V(lag) - V(wave)
Rlagr wave lagr 50
Clagr lagr vss 1.8p
Rlaga wave laga 50
Claga laga vss 1.876p

* OUTPUT INTO 50 OHM, S21 = V(out)
Bout out vss V = 2*pow(10, -0.51/20)
+ *(V(c) > V(cb) ? pow(10, -7.86/20)*(2*V(laga) - V(wave)) : 2*V(lagr) - V(wave))
Rout out rfout 50
.ends step8db

* PAIR: ALL-PASS IN THE REFERENCE STATE ALONE
.subckt step4db rfin rfout c cb vdd vss
Rin rfin vss 50
Rlag rfin lag 50
Clag lag vss 19f
Bout out vss V = pow(10, -4/20)*(V(c) > V(cb) ? V(rfin) : 2*V(lag) - V(rfin))
Rout out rfout 50
.ends step4db

* BARE: ALL-PASS IN THE ATTENUATION STATE ALONE
.subckt step4db_nocorr rfin rfout c cb vdd vss
Rin rfin vss 50
Rlag rfin lag 50
Clag lag vss 19f
Bout out vss V = pow(10, -4/20)*(V(c) > V(cb) ? 2*V(lag) - V(rfin) : V(rfin))
Rout out rfout 50
.ends step4db_nocorr
