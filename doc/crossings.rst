.. written by crossings/run.py (make crossings), started 2026-12-21 15:55

Crossed corners
===============

Each block's short benches were run once at the corners that the specification's ranges allow
but sign-off does not cover: slow MOS and cold at the high supply (ss_cold_hv, 3.6 V, -40 C),
fast MOS and hot at the low supply (ff_hot_lv, 3.0 V, 85 C), and typical MOS at 3.3 V and 27 C
with the passives crossed (tt_rlow_chigh, tt_rhigh_clow). The netlists are the sign-off ones:
every drawn block extracted (merged fingers and MIM units). Mismatch samples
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
     - 0.899665 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.89967 to 1.0995. Values: 1.08734 MOhm at ss_cold_hv; 0.91074 MOhm at ff_hot_lv; 0.899665 MOhm at tt_rlow_chigh; 1.09954 MOhm at tt_rhigh_clow
   * - ac
     - bandwidth
     - met
     - 1688540 Hz (at least 1000000) at ss_cold_hv; 4 values from 1.6885e+06 to 2.6778e+06. Values: 1688540.0 Hz at ss_cold_hv; 2677750.0 Hz at ff_hot_lv; 2150040.0 Hz at tt_rlow_chigh; 2090990.0 Hz at tt_rhigh_clow
   * - ac
     - low_corner
     - met
     - 775.557 Hz (at most 2000) at ss_cold_hv idc=-1e-08; 20 values from 235.34 to 775.56. Values: 775.557 Hz at ss_cold_hv idc=-1e-08; 345.573 Hz at ss_cold_hv idc=-1e-09; 318.958 Hz at ss_cold_hv idc=0; 298.532 Hz at ss_cold_hv idc=1e-09; 341.389 Hz at ss_cold_hv idc=1e-08; 663.372 Hz at ff_hot_lv idc=-1e-08; 278.397 Hz at ff_hot_lv idc=-1e-09; 256.018 Hz at ff_hot_lv idc=0; 239.217 Hz at ff_hot_lv idc=1e-09; 289.944 Hz at ff_hot_lv idc=1e-08; 638.084 Hz at tt_rlow_chigh idc=-1e-08; 273.245 Hz at tt_rlow_chigh idc=-1e-09; 251.502 Hz at tt_rlow_chigh idc=0; 235.344 Hz at tt_rlow_chigh idc=1e-09; 279.311 Hz at tt_rlow_chigh idc=1e-08; 764.76 Hz at tt_rhigh_clow idc=-1e-08; 329.305 Hz at tt_rhigh_clow idc=-1e-09; 303.53 Hz at tt_rhigh_clow idc=0; 284.057 Hz at tt_rhigh_clow idc=1e-09; 336.803 Hz at tt_rhigh_clow idc=1e-08
   * - ac
     - dc_range
     - met
     - 24.3089 mV (at most 250) at ff_hot_lv idc=-3e-08; 8 values from 18.424 to 24.309. Values: 22.1277 mV at ss_cold_hv idc=-3e-08; 18.4243 mV at ss_cold_hv idc=3e-08; 24.3089 mV at ff_hot_lv idc=-3e-08; 20.7301 mV at ff_hot_lv idc=3e-08; 23.087 mV at tt_rlow_chigh idc=-3e-08; 19.9948 mV at tt_rlow_chigh idc=3e-08; 23.1198 mV at tt_rhigh_clow idc=-3e-08; 20.0161 mV at tt_rhigh_clow idc=3e-08
   * - noise
     - noise
     - met
     - 85.5014 fA/rtHz (at most 200) at ff_hot_lv idc=-1e-08; 8 values from 67.803 to 85.501. Values: 75.4578 fA/rtHz at ss_cold_hv idc=-1e-08; 67.8029 fA/rtHz at ss_cold_hv idc=1e-08; 85.5014 fA/rtHz at ff_hot_lv idc=-1e-08; 79.4915 fA/rtHz at ff_hot_lv idc=1e-08; 82.0558 fA/rtHz at tt_rlow_chigh idc=-1e-08; 75.5159 fA/rtHz at tt_rlow_chigh idc=1e-08; 79.3219 fA/rtHz at tt_rhigh_clow idc=-1e-08; 72.504 fA/rtHz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise_no_dc
     - met
     - 72.324 fA/rtHz (at most 100) at ff_hot_lv idc=0; 4 values from 60.746 to 72.324. Values: 60.746 fA/rtHz at ss_cold_hv idc=0; 72.324 fA/rtHz at ff_hot_lv idc=0; 68.4409 fA/rtHz at tt_rlow_chigh idc=0; 65.0769 fA/rtHz at tt_rhigh_clow idc=0
   * - thd
     - thd
     - met
     - -97.0217 dB (at most -60) at ff_hot_lv idc=1e-08; 12 values from -103.03 to -97.022. Values: -100.914 dB at ss_cold_hv idc=-1e-08; -103.031 dB at ss_cold_hv idc=0; -101.457 dB at ss_cold_hv idc=1e-08; -99.002 dB at ff_hot_lv idc=-1e-08; -98.8386 dB at ff_hot_lv idc=0; -97.0217 dB at ff_hot_lv idc=1e-08; -99.1979 dB at tt_rlow_chigh idc=-1e-08; -100.682 dB at tt_rlow_chigh idc=0; -99.485 dB at tt_rlow_chigh idc=1e-08; -97.8012 dB at tt_rhigh_clow idc=-1e-08; -100.365 dB at tt_rhigh_clow idc=0; -99.0283 dB at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_swing
     - met
     - 0.499953 V (at least 0.49, at most 0.51) at ff_hot_lv idc=-1e-08; 12 values from 0.49995 to 0.49996. Values: 0.499957 V at ss_cold_hv idc=-1e-08; 0.499956 V at ss_cold_hv idc=0; 0.499956 V at ss_cold_hv idc=1e-08; 0.499953 V at ff_hot_lv idc=-1e-08; 0.499953 V at ff_hot_lv idc=0; 0.499954 V at ff_hot_lv idc=1e-08; 0.499957 V at tt_rlow_chigh idc=-1e-08; 0.499958 V at tt_rlow_chigh idc=0; 0.499957 V at tt_rlow_chigh idc=1e-08; 0.499959 V at tt_rhigh_clow idc=-1e-08; 0.499957 V at tt_rhigh_clow idc=0; 0.499957 V at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_trim
     - met
     - -93.1386 dB (at most -60) at ff_hot_lv code=7; 8 values from -102.47 to -93.139. Values: -101.552 dB at ss_cold_hv code=0; -102.47 dB at ss_cold_hv code=7; -100.287 dB at ff_hot_lv code=0; -93.1386 dB at ff_hot_lv code=7; -98.0528 dB at tt_rlow_chigh code=0; -101.281 dB at tt_rlow_chigh code=7; -98.591 dB at tt_rhigh_clow code=0; -100.2 dB at tt_rhigh_clow code=7
   * - dcsweep
     - gain_flatness
     - met
     - 0.103892 % (at most 1) at ff_hot_lv; 4 values from 0.078 to 0.10389. Values: 0.0808978 % at ss_cold_hv; 0.103892 % at ff_hot_lv; 0.0780002 % at tt_rlow_chigh; 0.102661 % at tt_rhigh_clow
   * - loops
     - pm_integrator
     - met
     - 84.4808 deg (at least 45) at ff_hot_lv; 4 values from 84.481 to 95.442. Values: 95.4422 deg at ss_cold_hv; 84.4808 deg at ff_hot_lv; 88.5749 deg at tt_rlow_chigh; 89.3262 deg at tt_rhigh_clow
   * - loops
     - pm_differentiator
     - met
     - 72.3196 deg (at least 45) at ff_hot_lv; 4 values from 72.32 to 86.603. Values: 86.6033 deg at ss_cold_hv; 72.3196 deg at ff_hot_lv; 78.5511 deg at tt_rlow_chigh; 79.4538 deg at tt_rhigh_clow
   * - loops
     - pm_vcm
     - met
     - 87.8149 deg (at least 45) at tt_rhigh_clow; 4 values from 87.815 to 88.275. Values: 88.2752 deg at ss_cold_hv; 87.8705 deg at ff_hot_lv; 88.2308 deg at tt_rlow_chigh; 87.8149 deg at tt_rhigh_clow
   * - loops
     - pm_integrator_nosensor
     - met
     - 95.2854 deg (at least 45) at ff_hot_lv; 4 values from 95.285 to 110.6. Values: 110.6 deg at ss_cold_hv; 95.2854 deg at ff_hot_lv; 103.132 deg at tt_rlow_chigh; 105.943 deg at tt_rhigh_clow
   * - loops
     - pm_vcm_servo
     - met
     - 74.4507 deg (at least 45) at ff_hot_lv; 4 values from 74.451 to 75.523. Values: 75.4322 deg at ss_cold_hv; 74.4507 deg at ff_hot_lv; 75.5226 deg at tt_rlow_chigh; 74.5687 deg at tt_rhigh_clow
   * - servo
     - pm_reset
     - met
     - 60.1258 deg (at least 45) at ss_cold_hv idc=1e-08; 12 values from 60.126 to 75.917. Values: 72.919 deg at ss_cold_hv idc=-1e-08; 60.2828 deg at ss_cold_hv idc=0; 60.1258 deg at ss_cold_hv idc=1e-08; 75.9166 deg at ff_hot_lv idc=-1e-08; 62.8806 deg at ff_hot_lv idc=0; 63.6095 deg at ff_hot_lv idc=1e-08; 74.9785 deg at tt_rlow_chigh idc=-1e-08; 62.0885 deg at tt_rlow_chigh idc=0; 62.5106 deg at tt_rlow_chigh idc=1e-08; 74.4262 deg at tt_rhigh_clow idc=-1e-08; 61.6074 deg at tt_rhigh_clow idc=0; 62.0408 deg at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_wake
     - met
     - 3.00977 ms (at most 5) at tt_rlow_chigh idc=1e-08; 8 values from 1.6491 to 3.0098. Values: 1.6491 ms at ss_cold_hv idc=-1e-08; 2.39694 ms at ss_cold_hv idc=1e-08; 2.04849 ms at ff_hot_lv idc=-1e-08; 2.97147 ms at ff_hot_lv idc=1e-08; 2.2214 ms at tt_rlow_chigh idc=-1e-08; 3.00977 ms at tt_rlow_chigh idc=1e-08; 1.91677 ms at tt_rhigh_clow idc=-1e-08; 2.49963 ms at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_off_current
     - met
     - 0.023883 uA (at most 1) at ff_hot_lv idc=-1e-08; 8 values from 0.0055821 to 0.023883. Values: 0.0141961 uA at ss_cold_hv idc=-1e-08; 0.0056477 uA at ss_cold_hv idc=1e-08; 0.023883 uA at ff_hot_lv idc=-1e-08; 0.0142202 uA at ff_hot_lv idc=1e-08; 0.015631 uA at tt_rlow_chigh idc=-1e-08; 0.00693843 uA at tt_rlow_chigh idc=1e-08; 0.0155102 uA at tt_rhigh_clow idc=-1e-08; 0.0055821 uA at tt_rhigh_clow idc=1e-08
   * - function
     - power
     - met
     - 3.50384 mW (at most 6) at ss_cold_hv idc=1e-08; 4 values from 2.9001 to 3.5038. Values: 3.50384 mW at ss_cold_hv idc=1e-08; 2.90013 mW at ff_hot_lv idc=1e-08; 3.20072 mW at tt_rlow_chigh idc=1e-08; 3.20373 mW at tt_rhigh_clow idc=1e-08
   * - function
     - function_tt
     - met
     - 0.899357 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89936 to 1.0992. Values: 1.08696 MOhm at ss_cold_hv idc=1e-08; 0.910418 MOhm at ff_hot_lv idc=1e-08; 0.899357 MOhm at tt_rlow_chigh idc=1e-08; 1.09915 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - function
     - met
     - 0.899357 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89936 to 1.0992. Values: 1.08696 MOhm at ss_cold_hv idc=1e-08; 0.910418 MOhm at ff_hot_lv idc=1e-08; 0.899357 MOhm at tt_rlow_chigh idc=1e-08; 1.09915 MOhm at tt_rhigh_clow idc=1e-08
   * - settle
     - settle
     - met
     - 3.10815 ms (at most 5) at tt_rlow_chigh idc=1e-08 ramp=1e-05; 24 values from 0.4495 to 3.1082. Values: 1.58573 ms at ss_cold_hv idc=-1e-08 ramp=1e-05; 1.24259 ms at ss_cold_hv idc=-1e-08 ramp=0.001; 0.6815 ms at ss_cold_hv idc=-1e-08 ramp=0.01; 2.51835 ms at ss_cold_hv idc=1e-08 ramp=1e-05; 2.22911 ms at ss_cold_hv idc=1e-08 ramp=0.001; 0.4495 ms at ss_cold_hv idc=1e-08 ramp=0.01; 1.95802 ms at ff_hot_lv idc=-1e-08 ramp=1e-05; 1.7156 ms at ff_hot_lv idc=-1e-08 ramp=0.001; 1.0185 ms at ff_hot_lv idc=-1e-08 ramp=0.01; 2.88401 ms at ff_hot_lv idc=1e-08 ramp=1e-05; 2.54033 ms at ff_hot_lv idc=1e-08 ramp=0.001; 0.9115 ms at ff_hot_lv idc=1e-08 ramp=0.01; 2.08834 ms at tt_rlow_chigh idc=-1e-08 ramp=1e-05; 1.73253 ms at tt_rlow_chigh idc=-1e-08 ramp=0.001; 0.8365 ms at tt_rlow_chigh idc=-1e-08 ramp=0.01; 3.10815 ms at tt_rlow_chigh idc=1e-08 ramp=1e-05; 2.95318 ms at tt_rlow_chigh idc=1e-08 ramp=0.001; 0.9195 ms at tt_rlow_chigh idc=1e-08 ramp=0.01; 1.75073 ms at tt_rhigh_clow idc=-1e-08 ramp=1e-05; 1.4572 ms at tt_rhigh_clow idc=-1e-08 ramp=0.001; 0.8695 ms at tt_rhigh_clow idc=-1e-08 ramp=0.01; 2.61439 ms at tt_rhigh_clow idc=1e-08 ramp=1e-05; 2.40854 ms at tt_rhigh_clow idc=1e-08 ramp=0.001; 1.2025 ms at tt_rhigh_clow idc=1e-08 ramp=0.01
   * - psrr
     - psrr_vcm_1k
     - met
     - -60.9839 dB (at most -60) at ss_cold_hv idc=-1e-08; 12 values from -71.834 to -60.984. Values: -60.9839 dB at ss_cold_hv idc=-1e-08; -66.8066 dB at ss_cold_hv idc=0; -66.6937 dB at ss_cold_hv idc=1e-08; -64.5252 dB at ff_hot_lv idc=-1e-08; -71.7436 dB at ff_hot_lv idc=0; -71.8336 dB at ff_hot_lv idc=1e-08; -64.2437 dB at tt_rlow_chigh idc=-1e-08; -71.2688 dB at tt_rlow_chigh idc=0; -71.3317 dB at tt_rlow_chigh idc=1e-08; -61.7042 dB at tt_rhigh_clow idc=-1e-08; -67.8389 dB at tt_rhigh_clow idc=0; -67.6164 dB at tt_rhigh_clow idc=1e-08
   * - psrr
     - psrr_vcm_100k
     - met
     - -67.0238 dB (at most -60) at ss_cold_hv idc=-1e-08; 12 values from -76.54 to -67.024. Values: -67.0238 dB at ss_cold_hv idc=-1e-08; -75.2625 dB at ss_cold_hv idc=0; -76.5395 dB at ss_cold_hv idc=1e-08; -71.0402 dB at ff_hot_lv idc=-1e-08; -75.532 dB at ff_hot_lv idc=0; -75.1773 dB at ff_hot_lv idc=1e-08; -70.1552 dB at tt_rlow_chigh idc=-1e-08; -75.7636 dB at tt_rlow_chigh idc=0; -76.1492 dB at tt_rlow_chigh idc=1e-08; -68.5325 dB at tt_rhigh_clow idc=-1e-08; -75.915 dB at tt_rhigh_clow idc=0; -75.9703 dB at tt_rhigh_clow idc=1e-08
   * - trim
     - trim_step
     - met
     - 3.02802 % (at least 1.5) at tt_rlow_chigh; 4 values from 3.028 to 3.7397. Values: 3.70389 % at ss_cold_hv; 3.05559 % at ff_hot_lv; 3.02802 % at tt_rlow_chigh; 3.73968 % at tt_rhigh_clow
   * - trim
     - trim_step_max
     - met
     - 4.15866 % (at most 6) at tt_rhigh_clow; 4 values from 3.4281 to 4.1587. Values: 4.09632 % at ss_cold_hv; 3.48352 % at ff_hot_lv; 3.42812 % at tt_rlow_chigh; 4.15866 % at tt_rhigh_clow
   * - trim
     - trim_best
     - met
     - 0.980997 MOhm (at least 0.97, at most 1.03) at tt_rhigh_clow; 4 values from 0.981 to 1.0093. Values: 1.00927 MOhm at ss_cold_hv; 1.00452 MOhm at ff_hot_lv; 0.992486 MOhm at tt_rlow_chigh; 0.980997 MOhm at tt_rhigh_clow
   * - trim
     - trim_default
     - met
     - 6.75566e-08 % (at most 0.5) at ff_hot_lv; 4 values from 5.4997e-09 to 6.7557e-08. Values: 5.49972e-09 % at ss_cold_hv; 6.75566e-08 % at ff_hot_lv; 2.2676e-08 % at tt_rlow_chigh; 6.19567e-09 % at tt_rhigh_clow
   * - model
     - model
     - met
     - 0.0107774 dB (at most 0.5) at ss_cold_hv; 4 values from 0.0053374 to 0.010777. Values: 0.0107774 dB at ss_cold_hv; 0.00838866 dB at ff_hot_lv; 0.00533735 dB at tt_rlow_chigh; 0.0102634 dB at tt_rhigh_clow
   * - model
     - model_gain
     - met
     - 1.10084 MOhm (at least 0.8, at most 1.2) at tt_rhigh_clow; 4 values from 0.90022 to 1.1008. Values: 1.08869 MOhm at ss_cold_hv; 0.91162 MOhm at ff_hot_lv; 0.900217 MOhm at tt_rlow_chigh; 1.10084 MOhm at tt_rhigh_clow
   * - model
     - model_recovery
     - missed
     - 1.47561 ms (at most 1) at tt_rlow_chigh; 4 values from 0.027139 to 1.4756, 1 outside. Values: 0.0271392 ms at ss_cold_hv; 0.669824 ms at ff_hot_lv; 1.47561 ms at tt_rlow_chigh; 0.480553 ms at tt_rhigh_clow

Summary
-------

Rows not met at a crossed corner: model_recovery. Each stands in ``signoff/pending`` until it is mended.
