* Stand-in att5 for the ac bench: error, phase, loss, S11 and S22 worst at 1 GHz, range least at 3 GHz
* Every state through a 50 ohm and 6.4 pF high-pass, states 9 and 31 through a second one of 50 ohm and 12.8 pF,
* input 40 ohm in series with 10 pF, output 60 ohm in series with 10 pF.
.subckt att5 rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd vss

* STATE CODE FROM BOTH CONTROL RAILS
Bcode code vss V = (V(c0) - V(c0b) + 2*(V(c1) - V(c1b)) + 4*(V(c2) - V(c2b)) + 8*(V(c3) - V(c3b))
+ + 16*(V(c4) - V(c4b)))/(2*V(vdd)) + 15.5
.func at(code, state) = {abs(code - state) < 0.25 ? 1 : 0}

* INPUT MATCH AND INCIDENT WAVE
Vsense rfin in 0
Bwave wave vss V = 0.5*(V(rfin) + 50*I(Vsense))
Rin in inputcap 40
Cin inputcap vss 10p

* HIGH-PASSES
Rcommon wave commonlow 50
Ccommon commonlow vss 6.4p
Ecommon common vss wave commonlow 1
Rstate common statelow 50
Cstate statelow vss 12.8p
Estate state vss common statelow 1

* OUTPUT
Bout out vss V = 2*pow(10, -(1.5 + 0.5*V(code))/20)*(60 + 50)/100*(at(V(code), 9) + at(V(code), 31) ? V(state) : V(common))
Rout out outputcap 60
Cout outputcap rfout 10p
.ends att5
