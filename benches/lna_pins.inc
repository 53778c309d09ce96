* LNA pins and their sources

* Defaults for hand runs; the corner and row values are appended later and win
.param vdd=1.8 iref_scale=1 code=0

* Code bits, trim3 is the MSB
.param trim_b0={code-2*floor(code/2)}
.param trim_b1={floor(code/2)-2*floor(code/4)}
.param trim_b2={floor(code/4)-2*floor(code/8)}
.param trim_b3={floor(code/8)}

* Supplies and reference on the board
* The board include ties vdd_board and vdd_core_board to the pins, directly or by bondwires.
Vvdd vdd_board rfgnd {vdd}
Vcore vdd_core_board rfgnd {vdd}
Iref rfgnd iref {50u*iref_scale}

* Trim code, static CMOS levels from logic on the die
Vtrim0 trim0 vss {vdd*trim_b0}
Vtrim1 trim1 vss {vdd*trim_b1}
Vtrim2 trim2 vss {vdd*trim_b2}
Vtrim3 trim3 vss {vdd*trim_b3}

* Temperature of the running analysis, for the logs
Btemp meas_temp 0 V=temper

Xlna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in lna
