.. written by crossings/run.py (make crossings), started 2026-12-20 22:21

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
     - 0.888293 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.88829 to 1.084. Values: 1.07371 MOhm at ss_cold_hv; 0.897709 MOhm at ff_hot_lv; 0.888293 MOhm at tt_rlow_chigh; 1.08401 MOhm at tt_rhigh_clow
   * - ac
     - bandwidth
     - met
     - 1724130 Hz (at least 1000000) at ss_cold_hv; 4 values from 1.7241e+06 to 2.7827e+06. Values: 1724130.0 Hz at ss_cold_hv; 2782700.0 Hz at ff_hot_lv; 2215990.0 Hz at tt_rlow_chigh; 2148240.0 Hz at tt_rhigh_clow
   * - ac
     - low_corner
     - met
     - 925.567 Hz (at most 2000) at ss_cold_hv idc=-1e-08; 20 values from 243.4 to 925.57. Values: 925.567 Hz at ss_cold_hv idc=-1e-08; 370.548 Hz at ss_cold_hv idc=-1e-09; 335.563 Hz at ss_cold_hv idc=0; 309.17 Hz at ss_cold_hv idc=1e-09; 350.684 Hz at ss_cold_hv idc=1e-08; 747.846 Hz at ff_hot_lv idc=-1e-08; 294.591 Hz at ff_hot_lv idc=-1e-09; 267.405 Hz at ff_hot_lv idc=0; 247.313 Hz at ff_hot_lv idc=1e-09; 301.167 Hz at ff_hot_lv idc=1e-08; 731.19 Hz at tt_rlow_chigh idc=-1e-08; 290.258 Hz at tt_rlow_chigh idc=-1e-09; 263.42 Hz at tt_rlow_chigh idc=0; 243.397 Hz at tt_rlow_chigh idc=1e-09; 289.26 Hz at tt_rlow_chigh idc=1e-08; 878.555 Hz at tt_rhigh_clow idc=-1e-08; 349.874 Hz at tt_rhigh_clow idc=-1e-09; 317.728 Hz at tt_rhigh_clow idc=0; 293.787 Hz at tt_rhigh_clow idc=1e-09; 348.982 Hz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise
     - met
     - 90.9277 fA/rtHz (at most 200) at ff_hot_lv idc=-1e-08; 8 values from 69.847 to 90.928. Values: 80.6412 fA/rtHz at ss_cold_hv idc=-1e-08; 69.8475 fA/rtHz at ss_cold_hv idc=1e-08; 90.9277 fA/rtHz at ff_hot_lv idc=-1e-08; 83.256 fA/rtHz at ff_hot_lv idc=1e-08; 86.8095 fA/rtHz at tt_rlow_chigh idc=-1e-08; 78.1046 fA/rtHz at tt_rlow_chigh idc=1e-08; 84.5705 fA/rtHz at tt_rhigh_clow idc=-1e-08; 75.5619 fA/rtHz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise_no_dc
     - met
     - 76.8653 fA/rtHz (at most 100) at ff_hot_lv idc=0; 4 values from 63.723 to 76.865. Values: 63.7227 fA/rtHz at ss_cold_hv idc=0; 76.8653 fA/rtHz at ff_hot_lv idc=0; 71.7921 fA/rtHz at tt_rlow_chigh idc=0; 68.9938 fA/rtHz at tt_rhigh_clow idc=0
   * - thd
     - thd
     - met
     - -93.4273 dB (at most -60) at tt_rhigh_clow idc=-1e-08; 12 values from -100.66 to -93.427. Values: -96.6557 dB at ss_cold_hv idc=-1e-08; -99.809 dB at ss_cold_hv idc=0; -99.1686 dB at ss_cold_hv idc=1e-08; -93.5366 dB at ff_hot_lv idc=-1e-08; -99.8887 dB at ff_hot_lv idc=0; -100.659 dB at ff_hot_lv idc=1e-08; -95.1453 dB at tt_rlow_chigh idc=-1e-08; -97.7844 dB at tt_rlow_chigh idc=0; -97.3075 dB at tt_rlow_chigh idc=1e-08; -93.4273 dB at tt_rhigh_clow idc=-1e-08; -96.7451 dB at tt_rhigh_clow idc=0; -96.4063 dB at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_swing
     - met
     - 0.499955 V (at least 0.49, at most 0.51) at tt_rhigh_clow idc=1e-08; 12 values from 0.49995 to 0.49996. Values: 0.499957 V at ss_cold_hv idc=-1e-08; 0.499958 V at ss_cold_hv idc=0; 0.499958 V at ss_cold_hv idc=1e-08; 0.499958 V at ff_hot_lv idc=-1e-08; 0.499956 V at ff_hot_lv idc=0; 0.499957 V at ff_hot_lv idc=1e-08; 0.499957 V at tt_rlow_chigh idc=-1e-08; 0.499958 V at tt_rlow_chigh idc=0; 0.499958 V at tt_rlow_chigh idc=1e-08; 0.499956 V at tt_rhigh_clow idc=-1e-08; 0.499956 V at tt_rhigh_clow idc=0; 0.499955 V at tt_rhigh_clow idc=1e-08
   * - dcsweep
     - gain_flatness
     - met
     - 0.114374 % (at most 1) at ff_hot_lv; 4 values from 0.087082 to 0.11437. Values: 0.0932332 % at ss_cold_hv; 0.114374 % at ff_hot_lv; 0.0870816 % at tt_rlow_chigh; 0.113616 % at tt_rhigh_clow
   * - loops
     - pm_integrator
     - met
     - 94.7659 deg (at least 45) at ff_hot_lv; 4 values from 94.766 to 107.67. Values: 107.671 deg at ss_cold_hv; 94.7659 deg at ff_hot_lv; 99.4317 deg at tt_rlow_chigh; 100.564 deg at tt_rhigh_clow
   * - loops
     - pm_differentiator
     - met
     - 69.7715 deg (at least 45) at ff_hot_lv; 4 values from 69.772 to 84.632. Values: 84.6322 deg at ss_cold_hv; 69.7715 deg at ff_hot_lv; 76.6022 deg at tt_rlow_chigh; 76.9681 deg at tt_rhigh_clow
   * - loops
     - pm_vcm
     - met
     - 81.9475 deg (at least 45) at tt_rhigh_clow; 4 values from 81.948 to 83.243. Values: 82.26 deg at ss_cold_hv; 83.2432 deg at ff_hot_lv; 82.8413 deg at tt_rlow_chigh; 81.9475 deg at tt_rhigh_clow
   * - loops
     - pm_integrator_nosensor
     - met
     - 99.8385 deg (at least 45) at ff_hot_lv; 4 values from 99.838 to 110.28. Values: 100.885 deg at ss_cold_hv; 99.8385 deg at ff_hot_lv; 107.793 deg at tt_rlow_chigh; 110.278 deg at tt_rhigh_clow
   * - loops
     - pm_vcm_servo
     - met
     - 84.047 deg (at least 45) at tt_rhigh_clow; 4 values from 84.047 to 85.181. Values: 84.1647 deg at ss_cold_hv; 85.0139 deg at ff_hot_lv; 85.1806 deg at tt_rlow_chigh; 84.047 deg at tt_rhigh_clow
   * - servo
     - pm_reset
     - met
     - 65.2492 deg (at least 45) at ss_cold_hv idc=1e-08; 12 values from 65.249 to 78.465. Values: 76.8376 deg at ss_cold_hv idc=-1e-08; 66.0154 deg at ss_cold_hv idc=0; 65.2492 deg at ss_cold_hv idc=1e-08; 78.4649 deg at ff_hot_lv idc=-1e-08; 66.5809 deg at ff_hot_lv idc=0; 66.8881 deg at ff_hot_lv idc=1e-08; 77.9713 deg at tt_rlow_chigh idc=-1e-08; 66.4774 deg at tt_rlow_chigh idc=0; 66.3996 deg at tt_rlow_chigh idc=1e-08; 77.5129 deg at tt_rhigh_clow idc=-1e-08; 66.0876 deg at tt_rhigh_clow idc=0; 66.0246 deg at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_wake
     - met
     - 2.89974 ms (at most 5) at ff_hot_lv idc=1e-08; 8 values from 1.3231 to 2.8997. Values: 1.32314 ms at ss_cold_hv idc=-1e-08; 1.79619 ms at ss_cold_hv idc=1e-08; 1.84756 ms at ff_hot_lv idc=-1e-08; 2.89974 ms at ff_hot_lv idc=1e-08; 2.0406 ms at tt_rlow_chigh idc=-1e-08; 2.62619 ms at tt_rlow_chigh idc=1e-08; 1.70053 ms at tt_rhigh_clow idc=-1e-08; 2.18316 ms at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_off_current
     - met
     - 0.0171774 uA (at most 1) at ff_hot_lv idc=-1e-08; 8 values from 0.0013912 to 0.017177. Values: 0.0119372 uA at ss_cold_hv idc=-1e-08; 0.0013912 uA at ss_cold_hv idc=1e-08; 0.0171774 uA at ff_hot_lv idc=-1e-08; 0.00676317 uA at ff_hot_lv idc=1e-08; 0.0120591 uA at tt_rlow_chigh idc=-1e-08; 0.00155213 uA at tt_rlow_chigh idc=1e-08; 0.0119376 uA at tt_rhigh_clow idc=-1e-08; 0.00146297 uA at tt_rhigh_clow idc=1e-08
   * - function
     - power
     - met
     - 3.41944 mW (at most 6) at ss_cold_hv idc=1e-08; 4 values from 2.8337 to 3.4194. Values: 3.41944 mW at ss_cold_hv idc=1e-08; 2.83369 mW at ff_hot_lv idc=1e-08; 3.12737 mW at tt_rlow_chigh idc=1e-08; 3.12216 mW at tt_rhigh_clow idc=1e-08
   * - function
     - function_tt
     - met
     - 0.887963 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.88796 to 1.0836. Values: 1.07333 MOhm at ss_cold_hv idc=1e-08; 0.897314 MOhm at ff_hot_lv idc=1e-08; 0.887963 MOhm at tt_rlow_chigh idc=1e-08; 1.08356 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - function
     - met
     - 0.887963 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.88796 to 1.0836. Values: 1.07333 MOhm at ss_cold_hv idc=1e-08; 0.897314 MOhm at ff_hot_lv idc=1e-08; 0.887963 MOhm at tt_rlow_chigh idc=1e-08; 1.08356 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - settle
     - met
     - 3.2993 ms (at most 5) at tt_rlow_chigh idc=1e-08 ramp=0.001; 24 values from 0.8083 to 3.2993. Values: 1.68064 ms at ss_cold_hv idc=-1e-08 ramp=1e-05; 2.58431 ms at ss_cold_hv idc=-1e-08 ramp=0.001; 2.1196 ms at ss_cold_hv idc=-1e-08 ramp=0.01; 2.522 ms at ss_cold_hv idc=1e-08 ramp=1e-05; 3.0773 ms at ss_cold_hv idc=1e-08 ramp=0.001; 0.8679 ms at ss_cold_hv idc=1e-08 ramp=0.01; 1.72196 ms at ff_hot_lv idc=-1e-08 ramp=1e-05; 1.7699 ms at ff_hot_lv idc=-1e-08 ramp=0.001; 1.7897 ms at ff_hot_lv idc=-1e-08 ramp=0.01; 3.13071 ms at ff_hot_lv idc=1e-08 ramp=1e-05; 3.2303 ms at ff_hot_lv idc=1e-08 ramp=0.001; 0.9101 ms at ff_hot_lv idc=1e-08 ramp=0.01; 2.14694 ms at tt_rlow_chigh idc=-1e-08 ramp=1e-05; 1.07876 ms at tt_rlow_chigh idc=-1e-08 ramp=0.001; 2.1285 ms at tt_rlow_chigh idc=-1e-08 ramp=0.01; 2.61255 ms at tt_rlow_chigh idc=1e-08 ramp=1e-05; 3.2993 ms at tt_rlow_chigh idc=1e-08 ramp=0.001; 0.8083 ms at tt_rlow_chigh idc=1e-08 ramp=0.01; 1.85121 ms at tt_rhigh_clow idc=-1e-08 ramp=1e-05; 1.87811 ms at tt_rhigh_clow idc=-1e-08 ramp=0.001; 1.8895 ms at tt_rhigh_clow idc=-1e-08 ramp=0.01; 1.79611 ms at tt_rhigh_clow idc=1e-08 ramp=1e-05; 2.8073 ms at tt_rhigh_clow idc=1e-08 ramp=0.001; 0.8959 ms at tt_rhigh_clow idc=1e-08 ramp=0.01

Summary
-------

Every row was met at every crossed corner.
