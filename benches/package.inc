* Package at the macro's pins

* Put the RF source's reference on the board's ground, node 0
Vrfgnd rfgnd 0 0

* Tie the mixer's reference to the macro's vss, because the mixer is on the same die
Vpackage_mixgnd mixgnd vss 0

* Sweep values, stepped by alterparam in the package bench
.param package_supply=1n package_ground=0.3n package_coupling=0

* Feed each supply pin from the board through its own bondwire
Lpackage_vdd vdd_board vdd {package_supply}
Lpackage_core vdd_core_board vdd_core {package_supply}

* Join the ground bondwires in the package, which reaches the board through a shared path
Lpackage_vss package_ground vss 0.5n
Lpackage_vss_in package_ground vss_in 0.5n
Lpackage_ground rfgnd package_ground {package_ground}

* Couple the bondwires of pins side by side on the macro's edge
* vss and vdd sit together at the bottom edge, and vss_in and vdd_core are the only bonded
* pins of the left edge. Every wire runs from the package towards the die.
Kpackage_bottom Lpackage_vss Lpackage_vdd {package_coupling}
Kpackage_left Lpackage_vss_in Lpackage_core {package_coupling}
