.. written by crossings/run.py (make crossings), started 2026-12-21 10:25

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
     - 0.894176 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.89418 to 1.0914. Values: 1.08071 MOhm at ss_cold_hv; 0.903975 MOhm at ff_hot_lv; 0.894176 MOhm at tt_rlow_chigh; 1.09137 MOhm at tt_rhigh_clow
   * - ac
     - bandwidth
     - met
     - 1696560 Hz (at least 1000000) at ss_cold_hv; 4 values from 1.6966e+06 to 2.695e+06. Values: 1696560.0 Hz at ss_cold_hv; 2695020.0 Hz at ff_hot_lv; 2161380.0 Hz at tt_rlow_chigh; 2103090.0 Hz at tt_rhigh_clow
   * - ac
     - low_corner
     - met
     - 819.028 Hz (at most 2000) at ss_cold_hv idc=-1e-08; 20 values from 235.03 to 819.03. Values: 819.028 Hz at ss_cold_hv idc=-1e-08; 349.054 Hz at ss_cold_hv idc=-1e-09; 318.821 Hz at ss_cold_hv idc=0; 295.827 Hz at ss_cold_hv idc=1e-09; 343.707 Hz at ss_cold_hv idc=1e-08; 689.85 Hz at ff_hot_lv idc=-1e-08; 282.751 Hz at ff_hot_lv idc=-1e-09; 258.356 Hz at ff_hot_lv idc=0; 239.973 Hz at ff_hot_lv idc=1e-09; 294.92 Hz at ff_hot_lv idc=1e-08; 666.62 Hz at tt_rlow_chigh idc=-1e-08; 277.034 Hz at tt_rlow_chigh idc=-1e-09; 252.986 Hz at tt_rlow_chigh idc=0; 235.029 Hz at tt_rlow_chigh idc=1e-09; 283.234 Hz at tt_rlow_chigh idc=1e-08; 799.843 Hz at tt_rhigh_clow idc=-1e-08; 333.5 Hz at tt_rhigh_clow idc=-1e-09; 305.009 Hz at tt_rhigh_clow idc=0; 283.367 Hz at tt_rhigh_clow idc=1e-09; 341.504 Hz at tt_rhigh_clow idc=1e-08
   * - ac
     - dc_range
     - met
     - 33.2974 mV (at most 250) at ff_hot_lv idc=-3e-08; 8 values from 20.496 to 33.297. Values: 32.4796 mV at ss_cold_hv idc=-3e-08; 27.6064 mV at ss_cold_hv idc=3e-08; 33.2974 mV at ff_hot_lv idc=-3e-08; 20.4963 mV at ff_hot_lv idc=3e-08; 32.7383 mV at tt_rlow_chigh idc=-3e-08; 28.4147 mV at tt_rlow_chigh idc=3e-08; 32.7848 mV at tt_rhigh_clow idc=-3e-08; 28.4456 mV at tt_rhigh_clow idc=3e-08
   * - noise
     - noise
     - met
     - 85.7211 fA/rtHz (at most 200) at ff_hot_lv idc=-1e-08; 8 values from 67.923 to 85.721. Values: 75.5656 fA/rtHz at ss_cold_hv idc=-1e-08; 67.9232 fA/rtHz at ss_cold_hv idc=1e-08; 85.7211 fA/rtHz at ff_hot_lv idc=-1e-08; 79.7288 fA/rtHz at ff_hot_lv idc=1e-08; 82.2146 fA/rtHz at tt_rlow_chigh idc=-1e-08; 75.6889 fA/rtHz at tt_rlow_chigh idc=1e-08; 79.4822 fA/rtHz at tt_rhigh_clow idc=-1e-08; 72.68 fA/rtHz at tt_rhigh_clow idc=1e-08
   * - noise
     - noise_no_dc
     - met
     - 72.5842 fA/rtHz (at most 100) at ff_hot_lv idc=0; 4 values from 60.88 to 72.584. Values: 60.8801 fA/rtHz at ss_cold_hv idc=0; 72.5842 fA/rtHz at ff_hot_lv idc=0; 68.6316 fA/rtHz at tt_rlow_chigh idc=0; 65.2728 fA/rtHz at tt_rhigh_clow idc=0
   * - thd
     - thd
     - met
     - -97.0316 dB (at most -60) at ff_hot_lv idc=1e-08; 12 values from -102.79 to -97.032. Values: -100.708 dB at ss_cold_hv idc=-1e-08; -102.794 dB at ss_cold_hv idc=0; -101.291 dB at ss_cold_hv idc=1e-08; -98.758 dB at ff_hot_lv idc=-1e-08; -98.8938 dB at ff_hot_lv idc=0; -97.0316 dB at ff_hot_lv idc=1e-08; -98.8652 dB at tt_rlow_chigh idc=-1e-08; -100.528 dB at tt_rlow_chigh idc=0; -99.3259 dB at tt_rlow_chigh idc=1e-08; -97.5685 dB at tt_rhigh_clow idc=-1e-08; -100.166 dB at tt_rhigh_clow idc=0; -98.8386 dB at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_swing
     - met
     - 0.499954 V (at least 0.49, at most 0.51) at ff_hot_lv idc=-1e-08; 12 values from 0.49995 to 0.49996. Values: 0.499957 V at ss_cold_hv idc=-1e-08; 0.499958 V at ss_cold_hv idc=0; 0.499957 V at ss_cold_hv idc=1e-08; 0.499954 V at ff_hot_lv idc=-1e-08; 0.499956 V at ff_hot_lv idc=0; 0.499956 V at ff_hot_lv idc=1e-08; 0.499958 V at tt_rlow_chigh idc=-1e-08; 0.499957 V at tt_rlow_chigh idc=0; 0.499956 V at tt_rlow_chigh idc=1e-08; 0.499958 V at tt_rhigh_clow idc=-1e-08; 0.499958 V at tt_rhigh_clow idc=0; 0.499956 V at tt_rhigh_clow idc=1e-08
   * - thd
     - thd_trim
     - met
     - -93.1209 dB (at most -60) at ff_hot_lv code=7; 8 values from -102.15 to -93.121. Values: -101.449 dB at ss_cold_hv code=0; -102.153 dB at ss_cold_hv code=7; -100.234 dB at ff_hot_lv code=0; -93.1209 dB at ff_hot_lv code=7; -97.9931 dB at tt_rlow_chigh code=0; -101.02 dB at tt_rlow_chigh code=7; -98.4403 dB at tt_rhigh_clow code=0; -99.9407 dB at tt_rhigh_clow code=7
   * - dcsweep
     - gain_flatness
     - met
     - 0.103814 % (at most 1) at ff_hot_lv; 4 values from 0.077828 to 0.10381. Values: 0.0809709 % at ss_cold_hv; 0.103814 % at ff_hot_lv; 0.0778285 % at tt_rlow_chigh; 0.101827 % at tt_rhigh_clow
   * - loops
     - pm_integrator
     - met
     - 84.4162 deg (at least 45) at ff_hot_lv; 4 values from 84.416 to 95.402. Values: 95.402 deg at ss_cold_hv; 84.4162 deg at ff_hot_lv; 88.51 deg at tt_rlow_chigh; 89.2848 deg at tt_rhigh_clow
   * - loops
     - pm_differentiator
     - met
     - 72.2891 deg (at least 45) at ff_hot_lv; 4 values from 72.289 to 86.676. Values: 86.6757 deg at ss_cold_hv; 72.2891 deg at ff_hot_lv; 78.5462 deg at tt_rlow_chigh; 79.5637 deg at tt_rhigh_clow
   * - loops
     - pm_vcm
     - met
     - 87.8223 deg (at least 45) at tt_rhigh_clow; 4 values from 87.822 to 88.262. Values: 88.2622 deg at ss_cold_hv; 87.8757 deg at ff_hot_lv; 88.2225 deg at tt_rlow_chigh; 87.8223 deg at tt_rhigh_clow
   * - loops
     - pm_integrator_nosensor
     - met
     - 94.1752 deg (at least 45) at ff_hot_lv; 4 values from 94.175 to 111.38. Values: 111.376 deg at ss_cold_hv; 94.1752 deg at ff_hot_lv; 101.913 deg at tt_rlow_chigh; 104.653 deg at tt_rhigh_clow
   * - loops
     - pm_vcm_servo
     - met
     - 72.3707 deg (at least 45) at tt_rhigh_clow; 4 values from 72.371 to 74.669. Values: 73.232 deg at ss_cold_hv; 73.4546 deg at ff_hot_lv; 74.6687 deg at tt_rlow_chigh; 72.3707 deg at tt_rhigh_clow
   * - servo
     - pm_reset
     - met
     - 64.972 deg (at least 45) at ss_cold_hv idc=1e-08; 12 values from 64.972 to 77.773. Values: 75.9323 deg at ss_cold_hv idc=-1e-08; 65.2406 deg at ss_cold_hv idc=0; 64.972 deg at ss_cold_hv idc=1e-08; 77.7729 deg at ff_hot_lv idc=-1e-08; 66.0732 deg at ff_hot_lv idc=0; 66.6557 deg at ff_hot_lv idc=1e-08; 77.2375 deg at tt_rlow_chigh idc=-1e-08; 65.8956 deg at tt_rlow_chigh idc=0; 66.1724 deg at tt_rlow_chigh idc=1e-08; 76.7269 deg at tt_rhigh_clow idc=-1e-08; 65.4845 deg at tt_rhigh_clow idc=0; 65.7738 deg at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_wake
     - met
     - 3.19962 ms (at most 5) at tt_rlow_chigh idc=1e-08; 8 values from 1.7233 to 3.1996. Values: 1.72328 ms at ss_cold_hv idc=-1e-08; 2.63409 ms at ss_cold_hv idc=1e-08; 2.37323 ms at ff_hot_lv idc=-1e-08; 3.16478 ms at ff_hot_lv idc=1e-08; 2.41759 ms at tt_rlow_chigh idc=-1e-08; 3.19962 ms at tt_rlow_chigh idc=1e-08; 1.82379 ms at tt_rhigh_clow idc=-1e-08; 2.84631 ms at tt_rhigh_clow idc=1e-08
   * - enable
     - enable_off_current
     - met
     - 0.028894 uA (at most 1) at ff_hot_lv idc=-1e-08; 8 values from 0.0038197 to 0.028894. Values: 0.0141693 uA at ss_cold_hv idc=-1e-08; 0.00381975 uA at ss_cold_hv idc=1e-08; 0.028894 uA at ff_hot_lv idc=-1e-08; 0.0191514 uA at ff_hot_lv idc=1e-08; 0.0158101 uA at tt_rlow_chigh idc=-1e-08; 0.00627986 uA at tt_rlow_chigh idc=1e-08; 0.0156896 uA at tt_rhigh_clow idc=-1e-08; 0.00556823 uA at tt_rhigh_clow idc=1e-08
   * - function
     - power
     - met
     - 3.49342 mW (at most 6) at ss_cold_hv idc=1e-08; 4 values from 2.891 to 3.4934. Values: 3.49342 mW at ss_cold_hv idc=1e-08; 2.89099 mW at ff_hot_lv idc=1e-08; 3.19068 mW at tt_rlow_chigh idc=1e-08; 3.19381 mW at tt_rhigh_clow idc=1e-08
   * - function
     - function_tt
     - met
     - 0.893928 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89393 to 1.091. Values: 1.08039 MOhm at ss_cold_hv idc=1e-08; 0.903671 MOhm at ff_hot_lv idc=1e-08; 0.893928 MOhm at tt_rlow_chigh idc=1e-08; 1.09103 MOhm at tt_rhigh_clow idc=1e-08
   * - function
     - function
     - met
     - 0.893928 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh idc=1e-08; 4 values from 0.89393 to 1.091. Values: 1.08039 MOhm at ss_cold_hv idc=1e-08; 0.903671 MOhm at ff_hot_lv idc=1e-08; 0.893928 MOhm at tt_rlow_chigh idc=1e-08; 1.09103 MOhm at tt_rhigh_clow idc=1e-08
   * - settle
     - settle
     - met
     - 3.51644 ms (at most 5) at tt_rlow_chigh idc=1e-08 ramp=1e-05; 24 values from 0.4685 to 3.5164. Values: 1.57143 ms at ss_cold_hv idc=-1e-08 ramp=1e-05; 1.31254 ms at ss_cold_hv idc=-1e-08 ramp=0.001; 1.2195 ms at ss_cold_hv idc=-1e-08 ramp=0.01; 2.75552 ms at ss_cold_hv idc=1e-08 ramp=1e-05; 2.41801 ms at ss_cold_hv idc=1e-08 ramp=0.001; 0.4685 ms at ss_cold_hv idc=1e-08 ramp=0.01; 2.06743 ms at ff_hot_lv idc=-1e-08 ramp=1e-05; 1.87299 ms at ff_hot_lv idc=-1e-08 ramp=0.001; 1.1855 ms at ff_hot_lv idc=-1e-08 ramp=0.01; 1.90624 ms at ff_hot_lv idc=1e-08 ramp=1e-05; 1.69294 ms at ff_hot_lv idc=1e-08 ramp=0.001; 0.7565 ms at ff_hot_lv idc=1e-08 ramp=0.01; 2.10744 ms at tt_rlow_chigh idc=-1e-08 ramp=1e-05; 1.85675 ms at tt_rlow_chigh idc=-1e-08 ramp=0.001; 1.5085 ms at tt_rlow_chigh idc=-1e-08 ramp=0.01; 3.51644 ms at tt_rlow_chigh idc=1e-08 ramp=1e-05; 3.23643 ms at tt_rlow_chigh idc=1e-08 ramp=0.001; 0.5125 ms at tt_rlow_chigh idc=1e-08 ramp=0.01; 1.80247 ms at tt_rhigh_clow idc=-1e-08 ramp=1e-05; 1.57279 ms at tt_rhigh_clow idc=-1e-08 ramp=0.001; 0.6785 ms at tt_rhigh_clow idc=-1e-08 ramp=0.01; 2.88808 ms at tt_rhigh_clow idc=1e-08 ramp=1e-05; 2.64251 ms at tt_rhigh_clow idc=1e-08 ramp=0.001; 1.4305 ms at tt_rhigh_clow idc=1e-08 ramp=0.01
   * - psrr
     - psrr_vcm_1k
     - met
     - -62.4544 dB (at most -60) at ss_cold_hv idc=-1e-08; 12 values from -73.479 to -62.454. Values: -62.4544 dB at ss_cold_hv idc=-1e-08; -68.3183 dB at ss_cold_hv idc=0; -68.3591 dB at ss_cold_hv idc=1e-08; -65.8284 dB at ff_hot_lv idc=-1e-08; -73.1491 dB at ff_hot_lv idc=0; -73.4789 dB at ff_hot_lv idc=1e-08; -65.5954 dB at tt_rlow_chigh idc=-1e-08; -72.7095 dB at tt_rlow_chigh idc=0; -73.0192 dB at tt_rlow_chigh idc=1e-08; -63.1551 dB at tt_rhigh_clow idc=-1e-08; -69.3511 dB at tt_rhigh_clow idc=0; -69.3227 dB at tt_rhigh_clow idc=1e-08
   * - psrr
     - psrr_vcm_100k
     - met
     - -66.6887 dB (at most -60) at ss_cold_hv idc=-1e-08; 12 values from -77.723 to -66.689. Values: -66.6887 dB at ss_cold_hv idc=-1e-08; -75.1575 dB at ss_cold_hv idc=0; -77.7231 dB at ss_cold_hv idc=1e-08; -70.5973 dB at ff_hot_lv idc=-1e-08; -76.0245 dB at ff_hot_lv idc=0; -76.6416 dB at ff_hot_lv idc=1e-08; -69.8256 dB at tt_rlow_chigh idc=-1e-08; -76.0761 dB at tt_rlow_chigh idc=0; -77.3985 dB at tt_rlow_chigh idc=1e-08; -68.0944 dB at tt_rhigh_clow idc=-1e-08; -75.9462 dB at tt_rhigh_clow idc=0; -77.4296 dB at tt_rhigh_clow idc=1e-08
   * - trim
     - trim_step
     - met
     - 3.01 % (at least 1.5) at tt_rlow_chigh; 4 values from 3.01 to 3.7125. Values: 3.68193 % at ss_cold_hv; 3.03317 % at ff_hot_lv; 3.01 % at tt_rlow_chigh; 3.7125 % at tt_rhigh_clow
   * - trim
     - trim_step_max
     - met
     - 4.12723 % (at most 6) at tt_rhigh_clow; 4 values from 3.407 to 4.1272. Values: 4.07066 % at ss_cold_hv; 3.45762 % at ff_hot_lv; 3.40696 % at tt_rlow_chigh; 4.12723 % at tt_rhigh_clow
   * - trim
     - trim_best
     - met
     - 0.986444 MOhm (at least 0.97, at most 1.03) at tt_rlow_chigh; 4 values from 0.98644 to 1.0129. Values: 1.00311 MOhm at ss_cold_hv; 0.997068 MOhm at ff_hot_lv; 0.986444 MOhm at tt_rlow_chigh; 1.01293 MOhm at tt_rhigh_clow
   * - trim
     - trim_default
     - met
     - 4.01465e-08 % (at most 0.5) at tt_rhigh_clow; 4 values from 8.7901e-09 to 4.0147e-08. Values: 1.50182e-08 % at ss_cold_hv; 2.4291e-08 % at ff_hot_lv; 8.7901e-09 % at tt_rlow_chigh; 4.01465e-08 % at tt_rhigh_clow
   * - model
     - model
     - met
     - 0.0110843 dB (at most 0.5) at ss_cold_hv; 4 values from 0.0055351 to 0.011084. Values: 0.0110843 dB at ss_cold_hv; 0.00859541 dB at ff_hot_lv; 0.00553513 dB at tt_rlow_chigh; 0.010499 dB at tt_rhigh_clow
   * - model
     - model_gain
     - met
     - 0.894746 MOhm (at least 0.8, at most 1.2) at tt_rlow_chigh; 4 values from 0.89475 to 1.0927. Values: 1.08209 MOhm at ss_cold_hv; 0.904869 MOhm at ff_hot_lv; 0.894746 MOhm at tt_rlow_chigh; 1.0927 MOhm at tt_rhigh_clow
   * - model
     - model_recovery
     - missed
     - 1.59889 ms (at most 1) at tt_rlow_chigh; 4 values from 0.27977 to 1.5989, 1 outside. Values: 0.279775 ms at ss_cold_hv; 0.592904 ms at ff_hot_lv; 1.59889 ms at tt_rlow_chigh; 0.687489 ms at tt_rhigh_clow

Summary
-------

Rows not met at a crossed corner: model_recovery. Each stands in ``signoff/pending`` until it is mended.
