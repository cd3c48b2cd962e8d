* att5: all 32 states from 1 to 3 GHz between 50 ohm ports

* One sp analysis drives rfin and then rfout on one operating point, which costs half of two ac runs
* (forward and reverse), each with its own operating point and circuit setup.
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b vdd 0 att5

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vc0 c0 0 dc 0
Vc1 c1 0 dc 0
Vc2 c2 0 dc 0
Vc3 c3 0 dc 0
Vc4 c4 0 dc 0
Vc0b c0b 0 dc {vdd}
Vc1b c1b 0 dc {vdd}
Vc2b c2b 0 dc {vdd}
Vc3b c3b 0 dc {vdd}
Vc4b c4b 0 dc {vdd}

* KLU reorders the extracted netlist's matrix at each operating point far faster than Sparse.
.option klu

.control
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]

* The state changes by altering the control sources, not by alterparam and reset, so the netlist
* is parsed once for all 32 states.
let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let bit = floor(code/2^$k) - 2*floor(code/2^($k+1))
    alter vc$k dc = bit*high
    alter vc{$k}b dc = (1 - bit)*high
  end

  sp lin 21 1e9 3e9
  let state = code*unitvec(length(frequency))
  wrdata forward.txt state s_2_1 s_1_1
  wrdata reverse.txt state s_2_2
  destroy

  * The first state overwrites the files of an earlier run and the rest append.
  set appendwrite
  let code = code + 1
end
.endc
.end
