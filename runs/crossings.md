Written by `make crossings` with scripts/crossings_table.tcl from the logs in build/crossings. Do not edit.

# Crossings

Each block's shortest bench runs at the crossings of the specification's ranges (weicds specification, section 11). The configuration benches/crossings.toml adds three crossing corners to the locked ones, and ss_cold is the locked corner itself. The blocks are schematics, and the core is extracted from its layout in the benches that use it (settle, powerdown and inl_light). Every figure and verdict below is copied from what signoff printed.

| Crossing | Conditions, as signoff ran them |
|---|---|
| ss_cold | ss, 3 V, -20 C, res high, cap high |
| ff_hot_low_supply | ff, 3 V, 85 C, res low, cap low |
| ss_cold_low_passives | ss, 3 V, -20 C, res low, cap low |
| ff_hot_high_passives | ff, 3.6 V, 85 C, res high, cap high |

make crossings took 291 s of wall time.

## ls

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| t_in_rise | 2.1486e-08 | 2.122e-08 | 2.1486e-08 | 2.1103e-08 |
| t_in_fall | 2.2381e-07 | 2.2339e-07 | 2.2381e-07 | 2.2331e-07 |
| t_out_rise | 2.2176e-08 | 2.186e-08 | 2.2176e-08 | 2.1617e-08 |
| t_out_fall | 2.2573e-07 | 2.2522e-07 | 2.2573e-07 | 2.2482e-07 |
| t_outb_rise | 2.2456e-07 | 2.2406e-07 | 2.2456e-07 | 2.2386e-07 |
| t_outb_fall | 2.3343e-08 | 2.3055e-08 | 2.3343e-08 | 2.2571e-08 |
| tr_start | 2.1783e-08 | 2.1474e-08 | 2.1783e-08 | 2.1297e-08 |
| tr_end | 2.2782e-08 | 2.2514e-08 | 2.2782e-08 | 2.2173e-08 |
| tf_start | 2.252e-07 | 2.2465e-07 | 2.252e-07 | 2.2431e-07 |
| tf_end | 2.2622e-07 | 2.2578e-07 | 2.2622e-07 | 2.253e-07 |
| i_high | 1.2064e-11 | 5.854e-10 | 1.2064e-11 | 7.0264e-10 |
| i_low | 1.2191e-11 | 5.854e-10 | 1.2191e-11 | 7.0264e-10 |
| delay_rise_ns | 0.7528 | 0.6744 | 0.7528 | 0.5476 |
| delay_fall_ns | 1.921 | 1.8349 | 1.921 | 1.5046 |
| edge_rise_ns | 0.99891 | 1.0393 | 0.99891 | 0.87525 |
| edge_fall_ns | 1.0139 | 1.1365 | 1.0139 | 0.9972 |
| static_na | 0.012191 | 0.5854 | 0.012191 | 0.70264 |

No row of signoff/weicds.toml reads this bench.

Commands:

    signoff sim benches/crossings.toml ls --corner ss_cold --out build/crossings/ss_cold/ls
    signoff sim benches/crossings.toml ls --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/ls
    signoff sim benches/crossings.toml ls --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/ls
    signoff sim benches/crossings.toml ls --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/ls

## startup

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| if1 | 6.306e-06 | 1.5254e-05 | 1.0251e-05 | 9.3577e-06 |
| if2 | 6.3067e-06 | 1.5252e-05 | 1.0252e-05 | 9.3586e-06 |
| ip2 | 6.3593e-06 | 1.5338e-05 | 1.0282e-05 | 9.6534e-06 |
| tlast1 | 1.6353e-06 | 9.724e-07 | 1.4644e-06 | 1.5315e-06 |
| tlast2 | 2.0171e-06 | 1.9021e-06 | 1.8733e-06 | 2.062e-06 |
| tlast3 | 2.1065e-06 | 1.9441e-06 | 1.9345e-06 | 2.1198e-06 |
| irun | -3.7644e-05 | -9.1121e-05 | -6.1265e-05 | -5.5779e-05 |
| ipd | -1.1001e-10 | -2.6111e-10 | -1.1374e-10 | -3.0282e-10 |
| start_us | 1.6353 | 0.9724 | 1.4644 | 1.5315 |
| start_ramp_us | 1.6353 | 0.9724 | 1.4644 | 1.5315 |
| start_pd_us | 1.0171 | 0.90206 | 0.87332 | 1.062 |
| start_p_pd_us | 1.1065 | 0.94414 | 0.93447 | 1.1198 |
| iref_ua | 6.3067 | 15.252 | 10.252 | 9.3586 |
| ipunit_ua | 6.3593 | 15.338 | 10.282 | 9.6534 |
| ipd_na | 0.11001 | 0.26111 | 0.11374 | 0.30282 |
| irun_ua | 37.644 | 91.121 | 61.265 | 55.779 |

Rows, as signoff printed them:

    row bias_startup, met on the schematic: 1.635334 us (at most 2) at ss_cold
    row bias_startup, met on the schematic: 0.9723992 us (at most 2) at ff_hot_low_supply
    row bias_startup, met on the schematic: 1.464356 us (at most 2) at ss_cold_low_passives
    row bias_startup, met on the schematic: 1.531523 us (at most 2) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml startup --corner ss_cold --out build/crossings/ss_cold/startup
    signoff sim benches/crossings.toml startup --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/startup
    signoff sim benches/crossings.toml startup --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/startup
    signoff sim benches/crossings.toml startup --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/startup

## ctia_dc

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| idd_avg | -0.00023426 | -0.00057026 | -0.0003796 | -0.00035697 |
| t_lo | 3.6995e-07 | 3.4427e-07 | 3.4799e-07 | 3.6133e-07 |
| t_hi | 1.9667e-06 | 1.5658e-06 | 1.5698e-06 | 1.9578e-06 |
| ctia_ramp_err_mv | 0.15816 | 0.11532 | 0.31067 | 0.030775 |
| ctia_out_min_v | 0.23381 | 0.39403 | 0.24653 | 0.30315 |
| ctia_out_max_v | 2.3736 | 2.2941 | 2.5353 | 2.3794 |
| ctia_idd_ua | 234.26 | 570.26 | 379.6 | 356.97 |

No row of signoff/weicds.toml reads this bench.

Commands:

    signoff sim benches/crossings.toml ctia_dc --corner ss_cold --out build/crossings/ss_cold/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/ctia_dc

## stability

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| ctia_ugf_reset_hz | 1.9146e+07 | 3.9247e+07 | 3.6202e+07 | 2.2427e+07 |
| ctia_ugf_int_hz | 1.761e+07 | 2.93e+07 | 2.7387e+07 | 2.0521e+07 |
| ctia_phase_reset | -110.98 | -115.59 | -116.13 | -109.48 |
| ctia_phase_int | -102.78 | -102.56 | -102.4 | -103.16 |
| ctia_pm_reset_deg | 69.016 | 64.409 | 63.874 | 70.52 |
| ctia_pm_int_deg | 77.224 | 77.436 | 77.598 | 76.845 |
| ctia_pm_deg | 69.016 | 64.409 | 63.874 | 70.52 |
| ctia_dc_gain_db | 90.094 | 81.778 | 89.04 | 86.962 |
| boost_ugf_reset_hz | 2.5805e+07 | 4.6529e+07 | 5.0073e+07 | 2.5777e+07 |
| boost_ugf_int_hz | 2.3934e+07 | 4.0345e+07 | 4.3934e+07 | 2.3849e+07 |
| boost_phase_reset | -104.33 | -108.19 | -119.86 | -98.387 |
| boost_phase_int | -101.93 | -104.7 | -111.97 | -98.549 |
| boost_pm_reset_deg | 75.671 | 71.808 | 60.138 | 81.613 |
| boost_pm_int_deg | 78.072 | 75.296 | 68.031 | 81.451 |
| boost_pm_deg | 75.671 | 71.808 | 60.138 | 81.451 |
| boost_dc_gain_reset_db | 16.376 | 21.664 | 17.591 | 21.023 |
| boost_dc_gain_int_db | 16.376 | 21.664 | 17.591 | 21.023 |
| diffamp_ugf_hz | 3.9238e+07 | 6.1165e+07 | 6.295e+07 | 4.2752e+07 |
| diffamp_phase | -97.691 | -106.08 | -108.34 | -94.015 |
| diffamp_pm_deg | 82.309 | 73.915 | 71.662 | 85.985 |
| diffamp_dc_gain_db | 53.361 | 45.115 | 51.286 | 53.318 |

Rows, as signoff printed them:

    row ctia_phase_margin, met on the schematic: 69.0155 deg (at least 60) at ss_cold
    row diffamp_phase_margin, met on the schematic: 82.30908 deg (at least 60) at ss_cold
    row ctia_phase_margin_low_supply, met on the schematic: 69.0155 deg (at least 60) at ss_cold vdd=3.0
    row ctia_boost_phase_margin, met on the schematic: 75.6705 deg (at least 60) at ss_cold
    row ctia_phase_margin, met on the schematic: 64.4085 deg (at least 60) at ff_hot_low_supply
    row diffamp_phase_margin, met on the schematic: 73.915 deg (at least 60) at ff_hot_low_supply
    row ctia_phase_margin_low_supply, met on the schematic: 64.4085 deg (at least 60) at ff_hot_low_supply vdd=3.0
    row ctia_boost_phase_margin, met on the schematic: 71.8079 deg (at least 60) at ff_hot_low_supply
    row ctia_phase_margin, met on the schematic: 63.8745 deg (at least 60) at ss_cold_low_passives
    row diffamp_phase_margin, met on the schematic: 71.6622 deg (at least 60) at ss_cold_low_passives
    row ctia_phase_margin_low_supply, met on the schematic: 63.8745 deg (at least 60) at ss_cold_low_passives vdd=3.0
    row ctia_boost_phase_margin, met on the schematic: 60.1378 deg (at least 60) at ss_cold_low_passives
    row ctia_phase_margin, met on the schematic: 70.5203 deg (at least 60) at ff_hot_high_passives
    row diffamp_phase_margin, met on the schematic: 85.98472 deg (at least 60) at ff_hot_high_passives
    row ctia_phase_margin_low_supply, met on the schematic: 70.1117 deg (at least 60) at ff_hot_high_passives vdd=3.0
    row ctia_boost_phase_margin, met on the schematic: 81.45079 deg (at least 60) at ff_hot_high_passives

Other output:

    ss_cold: stability ss_cold vdd=3.0: ctia_ugf_reset_hz=1.9146e+07, ctia_ugf_int_hz=1.761e+07, ctia_phase_reset=-110.98, ctia_phase_int=-102.78, ctia_pm_reset_deg=69.016, ctia_pm_int_deg=77.224, ctia_pm_deg=69.016, ctia_dc_gain_db=90.094, boost_ugf_reset_hz=2.5805e+07, boost_ugf_int_hz=2.3934e+07, boost_phase_reset=-104.33, boost_phase_int=-101.93, boost_pm_reset_deg=75.671, boost_pm_int_deg=78.072, boost_pm_deg=75.671, boost_dc_gain_reset_db=16.376, boost_dc_gain_int_db=16.376, diffamp_ugf_hz=3.9238e+07, diffamp_phase=-97.691, diffamp_pm_deg=82.309, diffamp_dc_gain_db=53.361
    ff_hot_low_supply: stability ff_hot_low_supply vdd=3.0: ctia_ugf_reset_hz=3.9247e+07, ctia_ugf_int_hz=2.93e+07, ctia_phase_reset=-115.59, ctia_phase_int=-102.56, ctia_pm_reset_deg=64.409, ctia_pm_int_deg=77.436, ctia_pm_deg=64.409, ctia_dc_gain_db=81.778, boost_ugf_reset_hz=4.6529e+07, boost_ugf_int_hz=4.0345e+07, boost_phase_reset=-108.19, boost_phase_int=-104.7, boost_pm_reset_deg=71.808, boost_pm_int_deg=75.296, boost_pm_deg=71.808, boost_dc_gain_reset_db=21.664, boost_dc_gain_int_db=21.664, diffamp_ugf_hz=6.1165e+07, diffamp_phase=-106.08, diffamp_pm_deg=73.915, diffamp_dc_gain_db=45.115
    ss_cold_low_passives: stability ss_cold_low_passives vdd=3.0: ctia_ugf_reset_hz=3.6202e+07, ctia_ugf_int_hz=2.7387e+07, ctia_phase_reset=-116.13, ctia_phase_int=-102.4, ctia_pm_reset_deg=63.874, ctia_pm_int_deg=77.598, ctia_pm_deg=63.874, ctia_dc_gain_db=89.04, boost_ugf_reset_hz=5.0073e+07, boost_ugf_int_hz=4.3934e+07, boost_phase_reset=-119.86, boost_phase_int=-111.97, boost_pm_reset_deg=60.138, boost_pm_int_deg=68.031, boost_pm_deg=60.138, boost_dc_gain_reset_db=17.591, boost_dc_gain_int_db=17.591, diffamp_ugf_hz=6.295e+07, diffamp_phase=-108.34, diffamp_pm_deg=71.662, diffamp_dc_gain_db=51.286
    ff_hot_high_passives: stability ff_hot_high_passives vdd=3.0: ctia_ugf_reset_hz=2.1487e+07, ctia_ugf_int_hz=1.9519e+07, ctia_phase_reset=-109.89, ctia_phase_int=-102.8, ctia_pm_reset_deg=70.112, ctia_pm_int_deg=77.196, ctia_pm_deg=70.112, ctia_dc_gain_db=86.394, boost_ugf_reset_hz=2.5007e+07, boost_ugf_int_hz=2.3053e+07, boost_phase_reset=-98.519, boost_phase_int=-98.307, boost_pm_reset_deg=81.481, boost_pm_int_deg=81.693, boost_pm_deg=81.481, boost_dc_gain_reset_db=20.386, boost_dc_gain_int_db=20.386, diffamp_ugf_hz=3.8717e+07, diffamp_phase=-95.354, diffamp_pm_deg=84.646, diffamp_dc_gain_db=48.244

Commands:

    signoff sim benches/crossings.toml stability --corner ss_cold --out build/crossings/ss_cold/stability
    signoff sim benches/crossings.toml stability --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/stability
    signoff sim benches/crossings.toml stability --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/stability
    signoff sim benches/crossings.toml stability --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/stability

## diffamp_step

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| vout_dark | 2.0084 | 2.0034 | 2.0103 | 2.0059 |
| vout_light | 0.94344 | 0.94925 | 0.95574 | 0.93972 |
| vout_end | 2.008 | 2.0032 | 2.0103 | 2.0055 |
| bus_dark | 1.6057 | 1.6071 | 1.6076 | 1.6054 |
| bus_light | 2.5768 | 2.5709 | 2.5695 | 2.5779 |
| bus_end | 1.6057 | 1.6071 | 1.6076 | 1.6054 |
| diffamp_gain | 1.0967 | 1.0937 | 1.0964 | 1.0963 |
| diffamp_settle_ns | 315.77 | 205.62 | 193.18 | 326.98 |
| bus_settle_ns | 35.575 | 23.775 | 24.775 | 32.275 |
| diffamp_settle_fall_ns | 315.43 | 204.97 | 192.78 | 326.57 |
| bus_settle_fall_ns | 39.275 | 24.675 | 26.525 | 33.525 |
| diffamp_inn_swing_mv | 134.78 | 113.92 | 125.76 | 112.43 |

No row of signoff/weicds.toml reads this bench.

Commands:

    signoff sim benches/crossings.toml diffamp_step --corner ss_cold --out build/crossings/ss_cold/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/diffamp_step

## settle

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| t_signal_rise | 2.4117e-06 | 2.4114e-06 | 2.4117e-06 | 2.4113e-06 |
| t_signal_fall | 2.8117e-06 | 2.8114e-06 | 2.8117e-06 | 2.8113e-06 |
| t_reset_fall | 3.6117e-06 | 3.6114e-06 | 3.6117e-06 | 3.6113e-06 |
| t_reset_rise | 4.0117e-06 | 4.0114e-06 | 4.0117e-06 | 4.0113e-06 |
| signal_low_v | 1.5782 | 1.3794 | 1.5965 | 1.3635 |
| signal_high_v | 2.6097 | 2.4056 | 2.629 | 2.3915 |
| reset_high_v | 2.6513 | 2.4818 | 2.6956 | 2.4362 |
| reset_low_v | 1.6511 | 1.4738 | 1.6868 | 1.4382 |
| signal_step_v | 1.0315 | 1.0262 | 1.0325 | 1.028 |
| reset_step_v | 1.0002 | 1.008 | 1.0088 | 0.99803 |
| signal_rise_ns | 34.707 | 18.41 | 22.807 | 27.326 |
| signal_fall_ns | 46.206 | 39.606 | 40.706 | 43.059 |
| reset_rise_ns | 47.41 | 22.413 | 28.21 | 35.364 |
| reset_fall_ns | 26.608 | 18.109 | 17.008 | 26.461 |

Rows, as signoff printed them:

    row settle_reset_rise, met on the schematic: 47.41 ns (at most 75) at ss_cold
    row settle_reset_fall, met on the schematic: 26.608 ns (at most 75) at ss_cold
    row settle_signal_rise, met on the schematic: 34.707 ns (at most 75) at ss_cold
    row settle_signal_fall, met on the schematic: 46.206 ns (at most 75) at ss_cold
    row settle_reset_rise, met on the schematic: 22.413 ns (at most 75) at ff_hot_low_supply
    row settle_reset_fall, met on the schematic: 18.109 ns (at most 75) at ff_hot_low_supply
    row settle_signal_rise, met on the schematic: 18.41 ns (at most 75) at ff_hot_low_supply
    row settle_signal_fall, met on the schematic: 39.606 ns (at most 75) at ff_hot_low_supply
    row settle_reset_rise, met on the schematic: 28.21 ns (at most 75) at ss_cold_low_passives
    row settle_reset_fall, met on the schematic: 17.008 ns (at most 75) at ss_cold_low_passives
    row settle_signal_rise, met on the schematic: 22.807 ns (at most 75) at ss_cold_low_passives
    row settle_signal_fall, met on the schematic: 40.706 ns (at most 75) at ss_cold_low_passives
    row settle_reset_rise, met on the schematic: 35.364 ns (at most 75) at ff_hot_high_passives
    row settle_reset_fall, met on the schematic: 26.461 ns (at most 75) at ff_hot_high_passives
    row settle_signal_rise, met on the schematic: 27.326 ns (at most 75) at ff_hot_high_passives
    row settle_signal_fall, met on the schematic: 43.059 ns (at most 75) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml settle --corner ss_cold --out build/crossings/ss_cold/settle
    signoff sim benches/crossings.toml settle --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/settle
    signoff sim benches/crossings.toml settle --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/settle
    signoff sim benches/crossings.toml settle --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/settle

## powerdown

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| pre_at_entry | 1.62 | 1.62 | 1.62 | 1.98 |
| idda_avg | -7.4771e-08 | -1.7781e-07 | -7.4264e-08 | -1.8481e-07 |
| irefo_avg | 1.8755e-09 | 2.0692e-09 | 1.7748e-09 | 2.193e-09 |
| irefc_avg | -1.6073e-10 | -2.3493e-10 | -1.5559e-10 | -2.3731e-10 |
| gate_rst_v | 3 | 3 | 3 | 3.6 |
| idd_ua | 0.076807 | 0.18012 | 0.076194 | 0.18724 |
| vdda_ua | 0.074771 | 0.17781 | 0.074264 | 0.18481 |
| vref_out_ua | 0.0018755 | 0.0020692 | 0.0017748 | 0.002193 |
| vref_ctia_ua | 0.00016073 | 0.00023493 | 0.00015559 | 0.00023731 |

Rows, as signoff printed them:

    row power_down, met on the schematic: 0.0768072 uA (at most 2) at ss_cold
    row power_down, met on the schematic: 0.1801166 uA (at most 2) at ff_hot_low_supply
    row power_down, met on the schematic: 0.07619395 uA (at most 2) at ss_cold_low_passives
    row power_down, met on the schematic: 0.1872381 uA (at most 2) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml powerdown --corner ss_cold --out build/crossings/ss_cold/powerdown
    signoff sim benches/crossings.toml powerdown --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/powerdown
    signoff sim benches/crossings.toml powerdown --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/powerdown
    signoff sim benches/crossings.toml powerdown --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/powerdown

## inl_light

| Figure | ss_cold_low_passives |
|---|---|
| ctia_peak_v | 1.4926 |
| inl_pct | 0.1139 |
| inl_points | 6 |
| swing_low_pct | 2.14 |
| swing_high_pct | 92.55 |
| follower_bow_mv | 0.655 |

Rows, as signoff printed them:

    row inl_constant_light, met on the schematic: 0.1139 % (at most 0.3) at ss_cold_low_passives

Commands:

    signoff sim benches/crossings.toml inl_light --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/inl_light

## Failures

Every run finished, printed its figures and met every row that reads it.
