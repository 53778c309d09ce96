Crossings of the corners
========================

The LNA is signed off at four corners (tt, ss_hot, ss_cold and ff_cold), which move process, supply, temperature and the passives together. The crossings pull them apart: slow and cold, fast and hot at low supply, and the kit's resistors and capacitors against the transistors. Each bench of the sign-off configuration runs once at each crossing. The crossings are outside CI and gate nothing.

The figures on this page are from the schematic of lna_bias, lna_core and lna_sf, as the last line of every log says. Extraction adds capacitance at d1 and d2, so run the crossings again once the drawn blocks are in the sign-off configuration.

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

===================== ========================== ====================================== ======================================== ======================================================== =================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== =================
s21                   s_params.s21_db            at least 11 dB                         15.1815 dB (2 values, 15.182 to 15.296)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 15.2442 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -12.235 dB                               corner                                                   met
k_min                 s_params.k_min             at least 1                             33.6508                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.976717                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         2.19949 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 2.19949 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.06721 mA (3 values, 3.9542 to 4.0672)  iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.84795 mA (20 values, 3.8479 to 4.0692) iref_scale=0.8 temp=27 vdd=1.8 sample 8                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.431 mA                                corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        478.836 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          15.2405 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         15.2405 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0133642                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 0.986873                                 iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.00313
no row                trim.core_current_ma       no limit                               3.9065 mA                                corner
no row                trim.trim_code             no limit                               1 to 15                                  every run
===================== ========================== ====================================== ======================================== ======================================================== =================

ss_hot_plow
~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== =================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== =================
s21                   s_params.s21_db            at least 11 dB                         14.4908 dB (2 values, 14.491 to 14.586)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 14.5306 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -12.5977 dB                              corner                                                   met
k_min                 s_params.k_min             at least 1                             37.7123                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.976712                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.25847 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.25847 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.06721 mA (3 values, 3.9542 to 4.0672)  iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.84795 mA (20 values, 3.8479 to 4.0692) iref_scale=0.8 temp=27 vdd=1.8 sample 8                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.8338 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        475.943 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          14.5274 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         14.5274 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0133642                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 0.986873                                 iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.00313
no row                trim.core_current_ma       no limit                               4.0014 mA                                corner
no row                trim.trim_code             no limit                               1 to 15                                  every run
===================== ========================== ====================================== ======================================== ======================================================== =================

ff_hot_plow
~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== ==================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== ==================
s21                   s_params.s21_db            at least 11 dB                         13.4167 dB (2 values, 13.417 to 13.491)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 13.4531 dB                               corner                                                   missed by 0.547 dB
s11                   s_params.s11_db            at most -7 dB                          -10.8641 dB                              corner                                                   met
k_min                 s_params.k_min             at least 1                             29.3277                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.977624                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.44891 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.44891 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        3.95503 mA (3 values, 3.955 to 4.0218)   iref_scale=0.8 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        3.92558 mA (20 values, 3.9256 to 4.0709) iref_scale=1.2 temp=27 vdd=1.8 sample 3                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.3211 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        467.088 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          13.4505 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         13.4505 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0119414                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.013                                    iref_scale=1.0 temp=27 vdd=1.8                           met
no row                trim.core_current_ma       no limit                               3.9759 mA                                corner
no row                trim.trim_code             no limit                               0 to 15                                  every run
===================== ========================== ====================================== ======================================== ======================================================== ==================

ff_hot_phigh
~~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== ================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== ================
s21                   s_params.s21_db            at least 11 dB                         15.1638 dB (2 values, 15.164 to 15.221)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 15.2226 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -10.6246 dB                              corner                                                   met
k_min                 s_params.k_min             at least 1                             18.7305                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.977312                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         3.08355 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 3.08355 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.05333 mA (3 values, 3.9884 to 4.0533)  iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        4.11343 mA (20 values, 3.9566 to 4.1134) iref_scale=1.2 temp=27 vdd=1.8 sample 6                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.2621 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        525.258 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          15.2194 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         15.2194 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0119892                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.05492                                  iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0249
no row                trim.core_current_ma       no limit                               4.0356 mA                                corner
no row                trim.trim_code             no limit                               0 to 13                                  every run
===================== ========================== ====================================== ======================================== ======================================================== ================

ff_cold_phigh
~~~~~~~~~~~~~

===================== ========================== ====================================== ======================================== ======================================================== ================
Row                   Figure                     Limit                                  Worst                                    Where                                                    Status
===================== ========================== ====================================== ======================================== ======================================================== ================
s21                   s_params.s21_db            at least 11 dB                         17.4443 dB (2 values, 17.444 to 17.473)  iref_scale=0.8                                           met
s21_stretch           s_params.s21_db            at least 14 dB (stretch, typical only) 17.4788 dB                               corner                                                   met
s11                   s_params.s11_db            at most -7 dB                          -10.033 dB                               corner                                                   met
k_min                 s_params.k_min             at least 1                             17.2458                                  corner                                                   met
delta_max             s_params.delta_max         at most 1                              0.979206                                 corner                                                   met
nf                    noise.nf_db                at most 4.5 dB                         1.74425 dB                               corner                                                   met
nf_stretch            noise.nf_db                at most 3.5 dB (stretch, typical only) 1.74425 dB                               corner                                                   met
core_current          trim.core_current_ma       3.84 to 4.16 mA                        4.05333 mA (3 values, 3.9884 to 4.0533)  iref_scale=1.2 temp=27 vdd=1.8                           met
core_current_mismatch trim.core_current_ma       3.84 to 4.16 mA                        4.11343 mA (20 values, 3.9566 to 4.1134) iref_scale=1.2 temp=27 vdd=1.8 sample 6                  met
supply_current        power_up.supply_current_ma at most 13 mA (typical only)           12.6909 mA                               corner                                                   met
settle                power_up.settle_ns         at most 1000 ns                        549.128 ns                               corner                                                   met
function_tt           function.gain_db           at least 11 dB (typical only)          17.4743 dB                               corner                                                   met
function              function.gain_db           at least 11 dB                         17.4743 dB                               corner                                                   met
trim_agreement        trim.code_difference       at most 0 (own row)                    0                                        corner                                                   met
untrimmed_k_mismatch  trim.untrimmed_k           at most 0.01666 (own row)              0.0119892                                iref_scale=1.0 temp=27 vdd=1.8, sigma/mean of 30 samples met
untrimmed_k_process   trim.untrimmed_k           0.99 to 1.03 (own row)                 1.05492                                  iref_scale=1.0 temp=27 vdd=1.8                           missed by 0.0249
no row                trim.core_current_ma       no limit                               4.0549 mA                                corner
no row                trim.trim_code             no limit                               0 to 13                                  every run
===================== ========================== ====================================== ======================================== ======================================================== ================

Missed rows
-----------

- untrimmed_k_process at ss_cold_plow: 0.986873 against 0.99 to 1.03, missed by 0.00313, an own row.
- untrimmed_k_process at ss_hot_plow: 0.986873 against 0.99 to 1.03, missed by 0.00313, an own row.
- s21_stretch at ff_hot_plow: 13.4531 dB against at least 14 dB, missed by 0.547 dB, a limit of the typical corner only.
- untrimmed_k_process at ff_hot_phigh: 1.05492 against 0.99 to 1.03, missed by 0.0249, an own row.
- untrimmed_k_process at ff_cold_phigh: 1.05492 against 0.99 to 1.03, missed by 0.0249, an own row.

Failed runs
-----------

Every run gave its figures.
