* Cruvel bench fixture

* clock source
* inputs sit balanced at 1.2 V until start, then a 250 MHz clock of 100 ps 10-90% edges runs
* behavioural rather than PULSE or PWL: their breakpoints stall the solver at random edges
.subckt clock_drive inp inn start=2n
Bp sp 0 v = time < {start} ? 1.2 : 1.2 + 0.1 * trapezoid(time - {start} + 62.5p)
Bn sn 0 v = time < {start} ? 1.2 : 1.2 - 0.1 * trapezoid(time - {start} + 62.5p)
Rp sp inp 50
Rn sn inn 50
.ends clock_drive

* clock restart
* inputs rest with inp low, as a stopped clock leaves them, until start
.subckt clock_restart inp inn start=2n
Bp sp 0 v = time < {start - 62.5p} ? 1.1 : 1.2 + 0.1 * trapezoid(time - {start} + 62.5p)
Bn sn 0 v = time < {start - 62.5p} ? 1.3 : 1.2 - 0.1 * trapezoid(time - {start} + 62.5p)
Rp sp inp 50
Rn sn inn 50
.ends clock_restart

* clock waveform from -1 to 1, period 4 ns, 125 ps ramps from 0 (up) and from 2 ns (down)
.func trapezoid(x) {max(-1, min(1, min((x - 4n * floor(x / 4n)) / 62.5p - 1, (2.125n - (x - 4n * floor(x / 4n))) / 62.5p - 1)))}

* laser load
* pad, 25 ohm line of ten LC sections, 20 ohm, and a 1.5 V knee with 5 ohm and 0.5 pF
.subckt laser_load out vld knee=1.5 resistance=5
Cpad out 0 0.5p
L1 out n1 0.25n
C1 n1 0 0.4p
L2 n1 n2 0.25n
C2 n2 0 0.4p
L3 n2 n3 0.25n
C3 n3 0 0.4p
L4 n3 n4 0.25n
C4 n4 0 0.4p
L5 n4 n5 0.25n
C5 n5 0 0.4p
L6 n5 n6 0.25n
C6 n6 0 0.4p
L7 n6 n7 0.25n
C7 n7 0 0.4p
L8 n7 n8 0.25n
C8 n8 0 0.4p
L9 n8 n9 0.25n
C9 n9 0 0.4p
L10 n9 n10 0.25n
C10 n10 0 0.4p
Rterm n10 cathode 20
* the laser current is the current in vknee
Vknee vld knee {knee}
Rlaser knee cathode {resistance}
Claser vld cathode 0.5p
.ends laser_load

* limiter output stand-in
* a 250 MHz clock at the limiter's output levels (vdd high, 0.6 V below it low) behind its 300 ohm loads
.subckt limiter_drive outp outn start=2n
Bp sp 0 v = time < {start} ? {vdd} - 0.3 : {vdd} - 0.3 + 0.3 * trapezoid(time - {start} + 62.5p)
Bn sn 0 v = time < {start} ? {vdd} - 0.3 : {vdd} - 0.3 - 0.3 * trapezoid(time - {start} + 62.5p)
Rp sp outp 300
Rn sn outn 300
.ends limiter_drive
