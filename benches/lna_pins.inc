* LNA pins and their sources

* Defaults for hand runs; the corner and row values are appended later and win
.param vdd=1.8 iref_scale=1 code=0

* Load code of the current-trim mode, S21 of the fixed 243 ohm Rd of earlier releases at tt within 0.1 dB
.param load_code=15

* Code bits, trim3 is the MSB
.param trim_b0={code-2*floor(code/2)}
.param trim_b1={floor(code/2)-2*floor(code/4)}
.param trim_b2={floor(code/4)-2*floor(code/8)}
.param trim_b3={floor(code/8)}

* Load code bits, ltrim4 is the MSB
.param load_b0={load_code-2*floor(load_code/2)}
.param load_b1={floor(load_code/2)-2*floor(load_code/4)}
.param load_b2={floor(load_code/4)-2*floor(load_code/8)}
.param load_b3={floor(load_code/8)-2*floor(load_code/16)}
.param load_b4={floor(load_code/16)}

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
Vltrim0 ltrim0 vss {vdd*load_b0}
Vltrim1 ltrim1 vss {vdd*load_b1}
Vltrim2 ltrim2 vss {vdd*load_b2}
Vltrim3 ltrim3 vss {vdd*load_b3}
Vltrim4 ltrim4 vss {vdd*load_b4}

* Temperature of the running analysis, for the logs
Btemp meas_temp 0 V=temper

Xlna rfin rfout iref trim0 trim1 trim2 trim3 pd vdd_core vdd vss vss_in
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 lna
