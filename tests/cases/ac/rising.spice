* Stand-in att5 for the ac bench: error, phase, loss, S11 and S22 worst at 3 GHz, range least at 1 GHz
* Every state through a 50 ohm and 0.6 pF low-pass, states 9 and 31 through a second one of 50 ohm and 0.2 pF,
* input 40 ohm with 0.5 pF across it, output 60 ohm with 0.5 pF across it.
.subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss

* STATE CODE FROM BOTH CONTROL RAILS
Bcode code vss V = (V(c0) - V(c0b) + 2*(V(c1) - V(c1b)) + 4*(V(c2) - V(c2b)) + 8*(V(c3) - V(c3b))
+ + 16*(V(c4) - V(c4b)))/(2*V(vdd)) + 15.5
.func at(code, state) = {abs(code - state) < 0.25 ? 1 : 0}

* INPUT MATCH AND INCIDENT WAVE
Vsense rfin in 0
Bwave wave vss V = 0.5*(V(rfin) + 50*I(Vsense))
Rin in vss 40
Cin in vss 0.5p

* LOW-PASSES
Rcommon wave common 50
Ccommon common vss 0.6p
Ebuffer buffer vss common vss 1
Rstate buffer state 50
Cstate state vss 0.2p

* OUTPUT
Bout out vss V = 2*pow(10, -(1.5 + 0.5*V(code))/20)*(60 + 50)/100*(at(V(code), 9) + at(V(code), 31) ? V(state) : V(common))
Rout out rfout 60
Cout rfout vss 0.5p
.ends att5
