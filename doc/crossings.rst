.. written by crossings/run.py (make crossings), started 2026-12-21 03:45

Crossed corners
===============

Each block's short benches were run once at the corners that the specification's ranges allow
but sign-off does not cover: slow MOS and cold at the high supply (ss_cold_hv, 3.6 V, -40 C),
fast MOS and hot at the low supply (ff_hot_lv, 3.0 V, 85 C), and typical MOS at 3.3 V and 27 C
with the passives crossed (tt_rlow_chigh, tt_rhigh_clow). The netlists are the sign-off ones:
the drawn core extracted (merged fingers) and the other blocks as schematics. Mismatch samples
are left out. Every row is judged against
the specification's limit or the project's own, as in sign-off. The logs are in ``build/crossings``.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 62

   * - Bench
     - Row
     - Status
     - Worst, then every value
   * - ac
     - gain
     - met
     - 0.893691 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.89369 to 1.0906. Values: 1.08022 MOhm at ss_cold_hv; 0.903172 MOhm at ff_hot_lv; 0.893691 MOhm at tt_rlow_chigh; 1.09058 MOhm at tt_rhigh_clow
   * - ac
     - bandwidth
     - met
     - 1716810 Hz (at least 1000000) at ss_cold_hv; 4 values from 1.7168e+06 to 2.7723e+06. Values: 1716810.0 Hz at ss_cold_hv; 2772270.0 Hz at ff_hot_lv; 2206340.0 Hz at tt_rlow_chigh; 2140270.0 Hz at tt_rhigh_clow
   * - ac
     - low_corner
     - met
     - 925.529 Hz (at most 2000) at ss_cold_hv idc=-1e-08; 20 values from 243.38 to 925.53. Values: 925.529 Hz at ss_cold_hv idc=-1e-08; 370.531 Hz at ss_cold_hv idc=-1e-09; 335.548 Hz at ss_cold_hv idc=0; 309.158 Hz at ss_cold_hv idc=1e-09; 350.67 Hz at ss_cold_hv idc=1e-08; 747.794 Hz at ff_hot_lv idc=-1e-08; 294.57 Hz at ff_hot_lv idc=-1e-09; 267.387 Hz at ff_hot_lv idc=0; 247.298 Hz at ff_hot_lv idc=1e-09; 301.145 Hz at ff_hot_lv idc=1e-08; 731.149 Hz at tt_rlow_chigh idc=-1e-08; 290.241 Hz at tt_rlow_chigh idc=-1e-09; 263.406 Hz at tt_rlow_chigh idc=0; 243.385 Hz at tt_rlow_chigh idc=1e-09; 289.244 Hz at tt_rlow_chigh idc=1e-08; 878.52 Hz at tt_rhigh_clow idc=-1e-08; 349.855 Hz at tt_rhigh_clow idc=-1e-09; 317.712 Hz at tt_rhigh_clow idc=0; 293.773 Hz at tt_rhigh_clow idc=1e-09; 348.965 Hz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise
     - met
     - 90.8428 fA/rtHz (at most 200) at ff_hot_lv idc=-1e-08; 8 values from 69.79 to 90.843. Values: 80.5915 fA/rtHz at ss_cold_hv idc=-1e-08; 69.79 fA/rtHz at ss_cold_hv idc=1e-08; 90.8428 fA/rtHz at ff_hot_lv idc=-1e-08; 83.1631 fA/rtHz at ff_hot_lv idc=1e-08; 86.7351 fA/rtHz at tt_rlow_chigh idc=-1e-08; 78.0218 fA/rtHz at tt_rlow_chigh idc=1e-08; 84.5094 fA/rtHz at tt_rhigh_clow idc=-1e-08; 75.4933 fA/rtHz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise_no_dc
     - met
     - 76.7647 fA/rtHz (at most 100) at ff_hot_lv idc=0; 4 values from 63.66 to 76.765. Values: 63.6597 fA/rtHz at ss_cold_hv idc=0; 76.7647 fA/rtHz at ff_hot_lv idc=0; 71.7021 fA/rtHz at tt_rlow_chigh idc=0; 68.9187 fA/rtHz at tt_rhigh_clow idc=0
   * - thd
     - thd
     - met
     - -93.3751 dB (at most -60) at tt_rhigh_clow idc=-1e-08; 12 values from -100.55 to -93.375. Values: -96.5328 dB at ss_cold_hv idc=-1e-08; -99.6612 dB at ss_cold_hv idc=0; -99.0785 dB at ss_cold_hv idc=1e-08; -93.5058 dB at ff_hot_lv idc=-1e-08; -99.7889 dB at ff_hot_lv idc=0; -100.553 dB at ff_hot_lv idc=1e-08; -95.086 dB at tt_rlow_chigh idc=-1e-08; -97.6917 dB at tt_rlow_chigh idc=0; -97.2269 dB at tt_rlow_chigh idc=1e-08; -93.3751 dB at tt_rhigh_clow idc=-1e-08; -96.65 dB at tt_rhigh_clow idc=0; -96.3249 dB at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_swing
     - met
     - 0.499954 V (at least 0.49, at most 0.51) at ff_hot_lv idc=1e-08; 12 values from 0.49995 to 0.49996. Values: 0.499957 V at ss_cold_hv idc=-1e-08; 0.499958 V at ss_cold_hv idc=0; 0.499957 V at ss_cold_hv idc=1e-08; 0.499956 V at ff_hot_lv idc=-1e-08; 0.499956 V at ff_hot_lv idc=0; 0.499954 V at ff_hot_lv idc=1e-08; 0.499956 V at tt_rlow_chigh idc=-1e-08; 0.499959 V at tt_rlow_chigh idc=0; 0.499957 V at tt_rlow_chigh idc=1e-08; 0.499957 V at tt_rhigh_clow idc=-1e-08; 0.499956 V at tt_rhigh_clow idc=0; 0.499957 V at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_trim
     - met
     - -95.4579 dB (at most -60) at tt_rhigh_clow code=0; 8 values from -99.356 to -95.458. Values: -98.7073 dB at ss_cold_hv code=0; -99.2375 dB at ss_cold_hv code=7; -98.0723 dB at ff_hot_lv code=0; -99.3562 dB at ff_hot_lv code=7; -96.0522 dB at tt_rlow_chigh code=0; -97.8463 dB at tt_rlow_chigh code=7; -95.4579 dB at tt_rhigh_clow code=0; -96.5377 dB at tt_rhigh_clow code=7
   * - dcsweep
     - gain_flatness
     - met
     - 0.114457 % (at most 1) at ff_hot_lv; 4 values from 0.087116 to 0.11446. Values: 0.0929845 % at ss_cold_hv; 0.114457 % at ff_hot_lv; 0.0871157 % at tt_rlow_chigh; 0.114436 % at tt_rhigh_clow
   * - loops
     - pm_integrator
     - met
     - 94.7679 deg (at least 45) at ff_hot_lv; 4 values from 94.768 to 107.66. Values: 107.664 deg at ss_cold_hv; 94.7679 deg at ff_hot_lv; 99.4282 deg at tt_rlow_chigh; 100.56 deg at tt_rhigh_clow
   * - loops
     - pm_differentiator
     - met
     - 69.8131 deg (at least 45) at ff_hot_lv; 4 values from 69.813 to 84.658. Values: 84.658 deg at ss_cold_hv; 69.8131 deg at ff_hot_lv; 76.6361 deg at tt_rlow_chigh; 77.0055 deg at tt_rhigh_clow
   * - loops
     - pm_vcm
     - met
     - 81.9535 deg (at least 45) at tt_rhigh_clow; 4 values from 81.954 to 83.249. Values: 82.265 deg at ss_cold_hv; 83.2492 deg at ff_hot_lv; 82.8464 deg at tt_rlow_chigh; 81.9535 deg at tt_rhigh_clow
   * - loops
     - pm_integrator_nosensor
     - met
     - 99.8202 deg (at least 45) at ff_hot_lv; 4 values from 99.82 to 110.27. Values: 100.683 deg at ss_cold_hv; 99.8202 deg at ff_hot_lv; 107.777 deg at tt_rlow_chigh; 110.272 deg at tt_rhigh_clow
   * - loops
     - pm_vcm_servo
     - met
     - 84.047 deg (at least 45) at tt_rhigh_clow; 4 values from 84.047 to 85.181. Values: 84.1647 deg at ss_cold_hv; 85.0139 deg at ff_hot_lv; 85.1806 deg at tt_rlow_chigh; 84.047 deg at tt_rhigh_clow
   * - servo
     - pm_reset
     - met
     - 65.2464 deg (at least 45) at ss_cold_hv idc=1e-08; 12 values from 65.246 to 78.465. Values: 76.8384 deg at ss_cold_hv idc=-1e-08; 66.0183 deg at ss_cold_hv idc=0; 65.2464 deg at ss_cold_hv idc=1e-08; 78.4649 deg at ff_hot_lv idc=-1e-08; 66.5809 deg at ff_hot_lv idc=0; 66.8881 deg at ff_hot_lv idc=1e-08; 77.9713 deg at tt_rlow_chigh idc=-1e-08; 66.4774 deg at tt_rlow_chigh idc=0; 66.3998 deg at tt_rlow_chigh idc=1e-08; 77.5129 deg at tt_rhigh_clow idc=-1e-08; 66.0876 deg at tt_rhigh_clow idc=0; 66.0245 deg at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_wake
     - met
     - 2.8999 ms (at most 5) at ff_hot_lv idc=1e-08; 8 values from 1.3201 to 2.8999. Values: 1.32015 ms at ss_cold_hv idc=-1e-08; 1.79657 ms at ss_cold_hv idc=1e-08; 1.84744 ms at ff_hot_lv idc=-1e-08; 2.8999 ms at ff_hot_lv idc=1e-08; 2.04019 ms at tt_rlow_chigh idc=-1e-08; 2.62622 ms at tt_rlow_chigh idc=1e-08; 1.70012 ms at tt_rhigh_clow idc=-1e-08; 2.1832 ms at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_off_current
     - met
     - 0.0172036 uA (at most 1) at ff_hot_lv idc=-1e-08; 8 values from 0.0014069 to 0.017204. Values: 0.0120799 uA at ss_cold_hv idc=-1e-08; 0.00140695 uA at ss_cold_hv idc=1e-08; 0.0172036 uA at ff_hot_lv idc=-1e-08; 0.00676633 uA at ff_hot_lv idc=1e-08; 0.0120865 uA at tt_rlow_chigh idc=-1e-08; 0.00156498 uA at tt_rlow_chigh idc=1e-08; 0.0119676 uA at tt_rhigh_clow idc=-1e-08; 0.00147379 uA at tt_rhigh_clow idc=1e-08
   * - function
     - power
     - met
     - 3.41977 mW (at most 6) at ss_cold_hv idc=1e-08; 4 values from 2.834 to 3.4198. Values: 3.41977 mW at ss_cold_hv idc=1e-08; 2.83395 mW at ff_hot_lv idc=1e-08; 3.12766 mW at tt_rlow_chigh idc=1e-08; 3.12245 mW at tt_rhigh_clow idc=1e-08
   * - function
     - function_tt
     - met
     - 0.893333 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89333 to 1.0901. Values: 1.07981 MOhm at ss_cold_hv idc=1e-08; 0.902753 MOhm at ff_hot_lv idc=1e-08; 0.893333 MOhm at tt_rlow_chigh idc=1e-08; 1.09014 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - function
     - met
     - 0.893333 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89333 to 1.0901. Values: 1.07981 MOhm at ss_cold_hv idc=1e-08; 0.902753 MOhm at ff_hot_lv idc=1e-08; 0.893333 MOhm at tt_rlow_chigh idc=1e-08; 1.09014 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - settle
     - met
     - 3.2993 ms (at most 5) at tt_rlow_chigh idc=1e-08 ramp=0.001; 24 values from 0.8083 to 3.2993. Values: 1.6806 ms at ss_cold_hv idc=-1e-08 ramp=1e-05; 2.58431 ms at ss_cold_hv idc=-1e-08 ramp=0.001; 2.1195 ms at ss_cold_hv idc=-1e-08 ramp=0.01; 2.52201 ms at ss_cold_hv idc=1e-08 ramp=1e-05; 3.0773 ms at ss_cold_hv idc=1e-08 ramp=0.001; 0.8679 ms at ss_cold_hv idc=1e-08 ramp=0.01; 1.72196 ms at ff_hot_lv idc=-1e-08 ramp=1e-05; 1.7699 ms at ff_hot_lv idc=-1e-08 ramp=0.001; 1.7897 ms at ff_hot_lv idc=-1e-08 ramp=0.01; 3.13076 ms at ff_hot_lv idc=1e-08 ramp=1e-05; 3.2303 ms at ff_hot_lv idc=1e-08 ramp=0.001; 0.9101 ms at ff_hot_lv idc=1e-08 ramp=0.01; 2.14694 ms at tt_rlow_chigh idc=-1e-08 ramp=1e-05; 1.07876 ms at tt_rlow_chigh idc=-1e-08 ramp=0.001; 2.1285 ms at tt_rlow_chigh idc=-1e-08 ramp=0.01; 2.61246 ms at tt_rlow_chigh idc=1e-08 ramp=1e-05; 3.2993 ms at tt_rlow_chigh idc=1e-08 ramp=0.001; 0.8083 ms at tt_rlow_chigh idc=1e-08 ramp=0.01; 1.8511 ms at tt_rhigh_clow idc=-1e-08 ramp=1e-05; 1.87811 ms at tt_rhigh_clow idc=-1e-08 ramp=0.001; 1.8895 ms at tt_rhigh_clow idc=-1e-08 ramp=0.01; 1.79604 ms at tt_rhigh_clow idc=1e-08 ramp=1e-05; 2.8073 ms at tt_rhigh_clow idc=1e-08 ramp=0.001; 0.8959 ms at tt_rhigh_clow idc=1e-08 ramp=0.01
   * - trim
     - trim_step
     - met
     - 3.00888 % (at least 1.5) at tt_rlow_chigh; 4 values from 3.0089 to 3.7105. Values: 3.68067 % at ss_cold_hv; 3.03121 % at ff_hot_lv; 3.00888 % at tt_rlow_chigh; 3.71049 % at tt_rhigh_clow
   * - trim
     - trim_step_max
     - met
     - 4.12367 % (at most 6) at tt_rhigh_clow; 4 values from 3.4046 to 4.1237. Values: 4.06842 % at ss_cold_hv; 3.45528 % at ff_hot_lv; 3.40459 % at tt_rlow_chigh; 4.12367 % at tt_rhigh_clow
   * - trim
     - trim_best
     - met
     - 0.985919 MOhm (at least 0.97, at most 1.03) at tt_rlow_chigh; 4 values from 0.98592 to 1.0122. Values: 1.00265 MOhm at ss_cold_hv; 0.9962 MOhm at ff_hot_lv; 0.985919 MOhm at tt_rlow_chigh; 1.01219 MOhm at tt_rhigh_clow
   * - trim
     - trim_default
     - met
     - 0.000133205 % (at most 0.5) at ff_hot_lv; 4 values from 9.6628e-05 to 0.00013321. Values: 9.66279e-05 % at ss_cold_hv; 0.000133205 % at ff_hot_lv; 0.000110248 % at tt_rlow_chigh; 0.000119489 % at tt_rhigh_clow
   * - model
     - model
     - met
     - 0.01378 dB (at most 0.5) at ff_hot_lv; 4 values from 0.0078689 to 0.01378. Values: 0.0111696 dB at ss_cold_hv; 0.01378 dB at ff_hot_lv; 0.00786892 dB at tt_rlow_chigh; 0.01337 dB at tt_rhigh_clow
   * - model
     - model_gain
     - met
     - 0.894501 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.8945 to 1.0923. Values: 1.08161 MOhm at ss_cold_hv; 0.904605 MOhm at ff_hot_lv; 0.894501 MOhm at tt_rlow_chigh; 1.09226 MOhm at tt_rhigh_clow
   * - model
     - model_recovery
     - met
     - 0.370705 ms (at most 1) at ff_hot_lv; 4 values from 0.20999 to 0.37071. Values: 0.209985 ms at ss_cold_hv; 0.370705 ms at ff_hot_lv; 0.334086 ms at tt_rlow_chigh; 0.226143 ms at tt_rhigh_clow

Summary
-------

Every row was met at every crossed corner.
