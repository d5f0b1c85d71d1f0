Written by `make crossings` with scripts/crossings_table.tcl from the logs in build/crossings. Do not edit.

# Crossings

Each block's shortest bench runs on the schematic at the crossings of the specification's ranges (weicds specification, section 11). The configuration benches/crossings.toml adds three crossing corners to the locked ones, and ss_cold is the locked corner itself. Every figure and verdict below is copied from what signoff printed.

| Crossing | Conditions, as signoff ran them |
|---|---|
| ss_cold | ss, 3 V, -20 C, res high, cap high |
| ff_hot_low_supply | ff, 3 V, 85 C, res low, cap low |
| ss_cold_low_passives | ss, 3 V, -20 C, res low, cap low |
| ff_hot_high_passives | ff, 3.6 V, 85 C, res high, cap high |

make crossings took 195 s of wall time.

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
| idd_avg | -0.00023348 | -0.0005688 | -0.00037895 | -0.00035564 |
| t_lo | 3.669e-07 | 3.4214e-07 | 3.4582e-07 | 3.5825e-07 |
| t_hi | 1.9636e-06 | 1.5637e-06 | 1.5675e-06 | 1.9547e-06 |
| ctia_ramp_err_mv | 0.15332 | 0.10852 | 0.27003 | 0.023084 |
| ctia_out_min_v | 0.24172 | 0.37652 | 0.24335 | 0.29393 |
| ctia_out_max_v | 2.3756 | 2.2976 | 2.5359 | 2.3815 |
| ctia_idd_ua | 233.48 | 568.8 | 378.95 | 355.64 |

No row of signoff/weicds.toml reads this bench.

Commands:

    signoff sim benches/crossings.toml ctia_dc --corner ss_cold --out build/crossings/ss_cold/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/ctia_dc
    signoff sim benches/crossings.toml ctia_dc --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/ctia_dc

## stability

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| ctia_ugf_reset_hz | 2.1666e+07 | 4.3766e+07 | 4.0506e+07 | 2.5226e+07 |
| ctia_ugf_int_hz | 2.5249e+07 | 4.0467e+07 | 3.8808e+07 | 2.8925e+07 |
| ctia_phase_reset | -108.43 | -112.88 | -112.67 | -107.27 |
| ctia_phase_int | -106.51 | -106.21 | -106.31 | -107 |
| ctia_pm_reset_deg | 71.566 | 67.117 | 67.326 | 72.73 |
| ctia_pm_int_deg | 73.49 | 73.795 | 73.69 | 73 |
| ctia_pm_deg | 71.566 | 67.117 | 67.326 | 72.73 |
| ctia_dc_gain_db | 90.536 | 82.413 | 89.509 | 87.495 |
| diffamp_ugf_hz | 5.3692e+07 | 7.88e+07 | 8.1705e+07 | 5.5618e+07 |
| diffamp_phase | -104.58 | -112.74 | -115.9 | -99.767 |
| diffamp_pm_deg | 75.415 | 67.262 | 64.096 | 80.233 |
| diffamp_dc_gain_db | 69.187 | 60.723 | 67.099 | 67.088 |

Rows, as signoff printed them:

    row ctia_phase_margin, met on the schematic: 71.5661 deg (at least 60) at ss_cold
    row diffamp_phase_margin, met on the schematic: 75.4152 deg (at least 60) at ss_cold
    row ctia_phase_margin, met on the schematic: 67.1168 deg (at least 60) at ff_hot_low_supply
    row diffamp_phase_margin, met on the schematic: 67.2619 deg (at least 60) at ff_hot_low_supply
    row ctia_phase_margin, met on the schematic: 67.3265 deg (at least 60) at ss_cold_low_passives
    row diffamp_phase_margin, met on the schematic: 64.0955 deg (at least 60) at ss_cold_low_passives
    row ctia_phase_margin, met on the schematic: 72.7295 deg (at least 60) at ff_hot_high_passives
    row diffamp_phase_margin, met on the schematic: 80.23279 deg (at least 60) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml stability --corner ss_cold --out build/crossings/ss_cold/stability
    signoff sim benches/crossings.toml stability --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/stability
    signoff sim benches/crossings.toml stability --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/stability
    signoff sim benches/crossings.toml stability --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/stability

## diffamp_step

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| vout_dark | 1.9989 | 1.9987 | 1.9986 | 1.9992 |
| vout_light | 0.93151 | 0.9396 | 0.94117 | 0.9304 |
| vout_end | 1.9988 | 1.9987 | 1.9986 | 1.9989 |
| bus_dark | 1.6056 | 1.607 | 1.6074 | 1.6053 |
| bus_light | 2.5766 | 2.5708 | 2.5692 | 2.5778 |
| bus_end | 1.6056 | 1.607 | 1.6074 | 1.6053 |
| diffamp_gain | 1.0993 | 1.0989 | 1.0994 | 1.099 |
| diffamp_settle_ns | 309.73 | 200.78 | 168.57 | 319.23 |
| bus_settle_ns | 19.125 | 51.125 | 67.275 | 9.725 |
| diffamp_settle_fall_ns | 309.12 | 202.53 | 188.88 | 319.07 |
| bus_settle_fall_ns | 23.725 | 33.975 | 26.775 | 9.775 |
| diffamp_inn_swing_mv | 116.4 | 380 | 640.56 | 64.006 |

No row of signoff/weicds.toml reads this bench.

Commands:

    signoff sim benches/crossings.toml diffamp_step --corner ss_cold --out build/crossings/ss_cold/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/diffamp_step
    signoff sim benches/crossings.toml diffamp_step --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/diffamp_step

## settle

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| t_signal_rise | 2.4117e-06 | 2.4114e-06 | 2.4117e-06 | 2.4112e-06 |
| t_signal_fall | 2.8117e-06 | 2.8114e-06 | 2.8117e-06 | 2.8112e-06 |
| t_reset_fall | 3.6117e-06 | 3.6114e-06 | 3.6117e-06 | 3.6112e-06 |
| t_reset_rise | 4.0117e-06 | 4.0114e-06 | 4.0117e-06 | 4.0112e-06 |
| signal_low_v | 1.5587 | 1.3513 | 1.5804 | 1.3307 |
| signal_high_v | 2.6053 | 2.4037 | 2.6346 | 2.3808 |
| reset_high_v | 2.6085 | 2.4135 | 2.6498 | 2.3707 |
| reset_low_v | 1.584 | 1.3856 | 1.6129 | 1.3569 |
| signal_step_v | 1.0465 | 1.0523 | 1.0541 | 1.0501 |
| reset_step_v | 1.0245 | 1.0279 | 1.0369 | 1.0137 |
| signal_rise_ns | 47.254 | 21.974 | 29.074 | 33.024 |
| signal_fall_ns | 50.679 | 13.374 | 13.379 | 40.024 |
| reset_rise_ns | 71.033 | 36.177 | 42.734 | 57.227 |
| reset_fall_ns | 48.521 | 29.777 | 24.624 | 45.527 |

Rows, as signoff printed them:

    row settle_reset_rise, met on the schematic: 71.033 ns (at most 75) at ss_cold
    row settle_reset_fall, met on the schematic: 48.521 ns (at most 75) at ss_cold
    row settle_signal_rise, met on the schematic: 47.254 ns (at most 75) at ss_cold
    row settle_signal_fall, met on the schematic: 50.679 ns (at most 75) at ss_cold
    row settle_reset_rise, met on the schematic: 36.177 ns (at most 75) at ff_hot_low_supply
    row settle_reset_fall, met on the schematic: 29.777 ns (at most 75) at ff_hot_low_supply
    row settle_signal_rise, met on the schematic: 21.974 ns (at most 75) at ff_hot_low_supply
    row settle_signal_fall, met on the schematic: 13.374 ns (at most 75) at ff_hot_low_supply
    row settle_reset_rise, met on the schematic: 42.734 ns (at most 75) at ss_cold_low_passives
    row settle_reset_fall, met on the schematic: 24.624 ns (at most 75) at ss_cold_low_passives
    row settle_signal_rise, met on the schematic: 29.074 ns (at most 75) at ss_cold_low_passives
    row settle_signal_fall, met on the schematic: 13.379 ns (at most 75) at ss_cold_low_passives
    row settle_reset_rise, met on the schematic: 57.227 ns (at most 75) at ff_hot_high_passives
    row settle_reset_fall, met on the schematic: 45.527 ns (at most 75) at ff_hot_high_passives
    row settle_signal_rise, met on the schematic: 33.024 ns (at most 75) at ff_hot_high_passives
    row settle_signal_fall, met on the schematic: 40.024 ns (at most 75) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml settle --corner ss_cold --out build/crossings/ss_cold/settle
    signoff sim benches/crossings.toml settle --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/settle
    signoff sim benches/crossings.toml settle --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/settle
    signoff sim benches/crossings.toml settle --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/settle

## powerdown

| Figure | ss_cold | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| pre_at_entry | 1.62 | 1.62 | 1.62 | 1.98 |
| idda_avg | -1.1488e-07 | -2.2621e-07 | -1.0943e-07 | -2.3887e-07 |
| irefo_avg | 2.2757e-09 | 2.7023e-09 | 2.0942e-09 | 2.8884e-09 |
| irefc_avg | -1.6515e-10 | -2.3641e-10 | -1.5773e-10 | -2.4079e-10 |
| gate_rst_v | 3 | 3 | 3 | 3.6 |
| idd_ua | 0.11732 | 0.22915 | 0.11168 | 0.242 |
| vdda_ua | 0.11488 | 0.22621 | 0.10943 | 0.23887 |
| vref_out_ua | 0.0022757 | 0.0027023 | 0.0020942 | 0.0028884 |
| vref_ctia_ua | 0.00016515 | 0.00023641 | 0.00015773 | 0.00024079 |

Rows, as signoff printed them:

    row power_down, met on the schematic: 0.1173201 uA (at most 2) at ss_cold
    row power_down, met on the schematic: 0.2291458 uA (at most 2) at ff_hot_low_supply
    row power_down, met on the schematic: 0.1116831 uA (at most 2) at ss_cold_low_passives
    row power_down, met on the schematic: 0.2419996 uA (at most 2) at ff_hot_high_passives

Commands:

    signoff sim benches/crossings.toml powerdown --corner ss_cold --out build/crossings/ss_cold/powerdown
    signoff sim benches/crossings.toml powerdown --corner ff_hot_low_supply --out build/crossings/ff_hot_low_supply/powerdown
    signoff sim benches/crossings.toml powerdown --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/powerdown
    signoff sim benches/crossings.toml powerdown --corner ff_hot_high_passives --out build/crossings/ff_hot_high_passives/powerdown

## inl_light

| Figure | ss_cold_low_passives |
|---|---|
| ctia_peak_v | 1.4676 |
| inl_pct | 0.1314 |
| inl_points | 6 |
| swing_low_pct | 2.23 |
| swing_high_pct | 93.63 |
| follower_bow_mv | 1.002 |

Rows, as signoff printed them:

    row inl_constant_light, met on the schematic: 0.1314 % (at most 0.3) at ss_cold_low_passives

Commands:

    signoff sim benches/crossings.toml inl_light --corner ss_cold_low_passives --out build/crossings/ss_cold_low_passives/inl_light

## Failures

Every run finished, printed its figures and met every row that reads it.
