* Ideal board

* Put every reference on the board's ground, node 0
Vrfgnd rfgnd 0 0
Vboard_vss vss rfgnd 0
Vboard_vss_in vss_in rfgnd 0
Vboard_mixgnd mixgnd vss 0

* Drive the supply pins from the board's sources
Vboard_vdd vdd_board vdd 0
Vboard_core vdd_core_board vdd_core 0
