* Stand-in att5 for the ac bench: exact 0.5 dB ladder, 4.01 dB reference loss, 40 ohm input
.subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss

* STATE CODE FROM BOTH CONTROL RAILS
Bcode code vss V = (V(c0) - V(c0b) + 2*(V(c1) - V(c1b)) + 4*(V(c2) - V(c2b)) + 8*(V(c3) - V(c3b))
+ + 16*(V(c4) - V(c4b)))/(2*V(vdd)) + 15.5
.func at(code, state) = {abs(code - state) < 0.25 ? 1 : 0}

* INPUT MATCH AND INCIDENT WAVE
Vsense rfin in 0
Bwave wave vss V = 0.5*(V(rfin) + 50*I(Vsense))
Rin in vss 40

* OUTPUT
Bout out vss V = 2*V(wave)*pow(10, -(4.01 + 0.5*V(code))/20)*(60 + 50)/100
Rout out rfout 60
.ends att5
