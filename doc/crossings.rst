Crossings of the corners
========================

The LNA is signed off at four corners (tt, ss_hot, ss_cold and ff_cold), which move process, supply, temperature and the passives together. The crossings pull them apart: slow and cold, fast and hot at low supply, and the kit's resistors and capacitors against the transistors. Each bench of the sign-off configuration runs once at each crossing. The crossings are outside CI and gate nothing.

Every figure on this page comes from the extracted layout (capacitance only) of lna_macro.

Running
-------

You run the crossings with ``make crossings``. It runs one command for each crossing and bench, two at a time, for example::

   signoff sim benches/design/crossings.toml s_params --corner ss_cold_plow -j 1 --out build/crossings/runs/ss_cold_plow_s_params

benches/design/crossings.toml includes the sign-off configuration, so the benches, cells and rows are those of sign-off, and it adds the crossings as corners. Each run is logged in build/crossings/ as CROSSING_BENCH.log, and benches/design/crossings_table.py then writes this page. The target fails after every run is done when a run fails or when the runs simulated different cell netlists, and not when a row is missed.

A row keeps its own conditions at a crossing. The trim rows still read the core current at 27 C and 1.8 V after the production trim, at the process and passives of the crossing, with their mismatch samples, so crossings that differ only in supply and temperature give the same trim rows. The core current at the supply and temperature of the crossing, with the code held, is listed as a figure without a row. A limit marked own row is the project's own and not the specification's. A limit marked typical only is set by the specification at the typical corner, so a figure against it at a crossing is a record and not a miss of the specification. Worst is the value nearest to or furthest past the limit, and Where gives its conditions.

Crossings
---------

============= ======= ====== =========== ========================
Crossing      Process Supply Temperature Resistors and capacitors
============= ======= ====== =========== ========================
ss_cold_plow  ss      1.7 V  -40 C       low
ss_hot_plow   ss      1.7 V  85 C        low
ff_hot_plow   ff      1.7 V  85 C        low
ff_hot_phigh  ff      1.7 V  85 C        high
ff_cold_phigh ff      1.9 V  -40 C       high
============= ======= ====== =========== ========================

Results
-------

ss_cold_plow
~~~~~~~~~~~~

===================== ========================== ====================================== ======================================= ======================================================== ================
Row                   Figure                     Limit                                  Worst                                   Where                                                    Status
===================== ========================== ====================================== ======================================= ======================================================== ================
s21                   s_params.s21_db            at least 11 dB                         14.8415 dB (2 values, 14.841 to 14.881) iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 14.8435 dB                              corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -14.9161 dB                             corner                                                   met
k_min                 s_params.k_min             at least 1                             29.5031                                 corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.976731                                corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         2.35313 dB                              corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 2.35313 dB                              corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.02692 mA (3 values, 3.9785 to 4.0269) iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.91439 mA (20 values, 3.9144 to 4.047) iref_scale=0.8 temp=27 vdd=1.8 sample 10                 met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.2329 mA                              corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        513.058 ns                              corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          14.8407 dB                              corner                                                   met
function              function.gain_db           at least 11 dB                         14.8407 dB                              corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                       corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0157295                               iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 0.977422                                iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0126
no row                trim.core_current_ma       no limit                               3.8905 mA                               corner
no row                trim.trim_code             no limit                               1 to 15                                 every run
===================== ========================== ====================================== ======================================= ======================================================== ================

ss_hot_plow
~~~~~~~~~~~

===================== ========================== ====================================== ======================================= ======================================================== ====================
Row                   Figure                     Limit                                  Worst                                   Where                                                    Status
===================== ========================== ====================================== ======================================= ======================================================== ====================
s21                   s_params.s21_db            at least 11 dB                         14.4132 dB (2 values, 14.413 to 14.442) iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 14.4031 dB                              corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -15.5559 dB                             corner                                                   met
k_min                 s_params.k_min             at least 1                             31.2071                                 corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.976913                                corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.50516 dB                              corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.50516 dB                              corner                                                   missed by 0.00516 dB
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.02692 mA (3 values, 3.9785 to 4.0269) iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.91439 mA (20 values, 3.9144 to 4.047) iref_scale=0.8 temp=27 vdd=1.8 sample 10                 met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.6749 mA                              corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        502.349 ns                              corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          14.4004 dB                              corner                                                   met
function              function.gain_db           at least 11 dB                         14.4004 dB                              corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                       corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0157295                               iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 0.977422                                iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0126
no row                trim.core_current_ma       no limit                               3.9798 mA                               corner
no row                trim.trim_code             no limit                               1 to 15                                 every run
===================== ========================== ====================================== ======================================= ======================================================== ====================

ff_hot_plow
~~~~~~~~~~~

===================== ========================== ====================================== ======================================= ======================================================== ===================
Row                   Figure                     Limit                                  Worst                                   Where                                                    Status
===================== ========================== ====================================== ======================================= ======================================================== ===================
s21                   s_params.s21_db            at least 11 dB                         12.9893 dB (2 values, 12.989 to 13.053) iref_scale=1.2                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 12.9824 dB                              corner                                                   missed by 1.02 dB
s11                   s_params.s11_db            at most -7 dB                          -12.5713 dB                             corner                                                   met
k_min                 s_params.k_min             at least 1                             27.4199                                 corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.977926                                corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.54248 dB                              corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.54248 dB                              corner                                                   missed by 0.0425 dB
core_current          trim.core_current_ma       3.84 to 4.16 mA                        3.97043 mA (3 values, 3.9704 to 4.0127) iref_scale=1.0 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.9324 mA (20 values, 3.9324 to 4.0633) iref_scale=1.2 temp=27 vdd=1.8 sample 2                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.6832 mA                              corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        502.23 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          12.9804 dB                              corner                                                   met
function              function.gain_db           at least 11 dB                         12.9804 dB                              corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                       corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0143693                               iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.00404                                 iref_scale=1.0 temp=27 vdd=1.8                           met
no row                trim.core_current_ma       no limit                               3.9711 mA                               corner
no row                trim.trim_code             no limit                               0 to 15                                 every run
===================== ========================== ====================================== ======================================= ======================================================== ===================

ff_hot_phigh
~~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== ================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== ================
s21                   s_params.s21_db            at least 11 dB                         14.698 dB (2 values, 14.698 to 14.728)   iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 14.7305 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -11.6863 dB                              corner                                                   met
k_min                 s_params.k_min             at least 1                             17.7078                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.977347                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.31094 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.31094 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        3.96824 mA (3 values, 3.9682 to 4.0167)  iref_scale=0.8 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        4.11239 mA (20 values, 3.9542 to 4.1124) iref_scale=1.2 temp=27 vdd=1.8 sample 2                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.4657 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        560.131 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          14.7279 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         14.7279 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0144024                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.04434                                  iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0143
no row                trim.core_current_ma       no limit                               4.0032 mA                                corner
no row                trim.trim_code             no limit                               0 to 13                                  every run
===================== ========================== ====================================== ======================================== ======================================================== ================

ff_cold_phigh
~~~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== ================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== ================
s21                   s_params.s21_db            at least 11 dB                         16.5971 dB (2 values, 16.597 to 16.623)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 16.6256 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -11.2061 dB                              corner                                                   met
k_min                 s_params.k_min             at least 1                             17.4887                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.978921                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         1.99018 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 1.99018 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        3.96824 mA (3 values, 3.9682 to 4.0167)  iref_scale=0.8 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        4.11239 mA (20 values, 3.9542 to 4.1124) iref_scale=1.2 temp=27 vdd=1.8 sample 2                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.9474 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        590.654 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          16.6222 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         16.6222 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0144024                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.04434                                  iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0143
no row                trim.core_current_ma       no limit                               4.0175 mA                                corner
no row                trim.trim_code             no limit                               0 to 13                                  every run
===================== ========================== ====================================== ======================================== ======================================================== ================

Missed rows
-----------

- untrimmed_k_process at ss_cold_plow: 0.977422 against 0.99 to 1.03, missed by 0.0126, an own row.
- nf_stretch at ss_hot_plow: 3.50516 dB against at most 3.5 dB, missed by 0.00516 dB, a limit of the typical corner only.
- untrimmed_k_process at ss_hot_plow: 0.977422 against 0.99 to 1.03, missed by 0.0126, an own row.
- s21_stretch at ff_hot_plow: 12.9824 dB against at least 14 dB, missed by 1.02 dB, a limit of the typical corner only.
- nf_stretch at ff_hot_plow: 3.54248 dB against at most 3.5 dB, missed by 0.0425 dB, a limit of the typical corner only.
- untrimmed_k_process at ff_hot_phigh: 1.04434 against 0.99 to 1.03, missed by 0.0143, an own row.
- untrimmed_k_process at ff_cold_phigh: 1.04434 against 0.99 to 1.03, missed by 0.0143, an own row.

Failed runs
-----------

Every run gave its figures.
