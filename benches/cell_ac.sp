* step8db alone, and step4db with and without its correction pair, with 50 ohm ports

.param attenuate=0

* THE 8 DB CELL
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Rload out 0 50
Xdut in out c cb vdd 0 step8db

* THE 4 DB CELL WITH ITS CORRECTION PAIR
Vsrcp srcp 0 dc 0 ac 1
Rsrcp srcp inp 50
Rloadp outp 0 50
Xpair inp outp c cb vdd 0 step4db

* THE 4 DB CELL WITHOUT IT
Vsrcn srcn 0 dc 0 ac 1
Rsrcn srcn inn 50
Rloadn outn 0 50
Xbare inn outn c cb vdd 0 step4db_nocorr

Vdd vdd 0 {vdd}
Vc c 0 {vdd*attenuate}
Vcb cb 0 {vdd*(1-attenuate)}

.control
set units=degrees
ac lin 21 1e9 3e9
alterparam attenuate=1
reset
ac lin 21 1e9 3e9

* ac1 is the reference state and ac2 the attenuation state; S21 = 2 v(out), S11 = 2 v(in) - 1
let s21r = 2*ac1.v(out)
let s21a = 2*ac2.v(out)
let s11r = db(2*ac1.v(in) - 1)
let s11a = db(2*ac2.v(in) - 1)
let step = db(s21r) - db(s21a)
let loss = -db(s21r)
let phase = ph(s21a/s21r)
let phasep = ph(ac2.v(outp)/ac1.v(outp))
let phasen = ph(ac2.v(outn)/ac1.v(outn))
let s11 = s11r
let worse = s11a gt s11r
let s11 = s11r + worse*(s11a - s11r)

let step_1g = step[0]
let step_2g = step[10]
let step_3g = step[20]
let ref_il_1g = loss[0]
let ref_il_2g = loss[10]
let ref_il_3g = loss[20]
let phase_step_1g = phase[0]
let phase_step_2g = phase[10]
let phase_step_3g = phase[20]
let pair_phase_3g = phasep[20]
let pair_phase_nocorr_3g = phasen[20]
let s11_1g = s11[0]
let s11_2g = s11[10]
let s11_3g = s11[20]
print step_1g step_2g step_3g
print ref_il_1g ref_il_2g ref_il_3g
print phase_step_1g phase_step_2g phase_step_3g pair_phase_3g pair_phase_nocorr_3g
print s11_1g s11_2g s11_3g
.endc
.end
