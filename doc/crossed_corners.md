# Crossed corners

The four locked corners move process, supply, temperature and passives together: slow devices at low supply with wcs passives (ss_hot, ss_cold), and fast devices at high supply and 0 C with bcs passives (ff_cold). The specification's range of 1.08 to 1.32 V and 0 to 125 C also allows the crossings below, which the block benches were run at once. They are defined in `bench/crossed.toml`, which includes `signoff/channel.toml` and adds only corners. The file sits outside `signoff/`, so CI never runs it.

| Corner | Process | vdd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | 0 | wcs |
| ff_hot_lv | ff | 1.08 | 125 | bcs |
| ff_hot | ff | 1.32 | 125 | bcs |
| ss_hot_bcs | ss | 1.08 | 125 | bcs |
| ss_cold_bcs | ss | 1.08 | 0 | bcs |
| ff_cold_wcs | ff | 1.32 | 0 | wcs |
| ff_hot_lv_wcs | ff | 1.08 | 125 | wcs |

## Running

To run every block bench at the seven crossed corners on two cores, run:

    make crossed

It calls `signoff sim bench/crossed.toml` twice: once for ota_noise, ota_gain, cmfb_loop, startup, supply, clocks, comparator, caldac, core_bias, core_switch, core_tran and core_flicker (folder `build/crossed/blocks`), and once for the yield bench with 10 mismatch samples a corner (folder `build/crossed/yield`). Set `CROSSED_SAMPLES` for more samples and `CROSSED_JOBS` for more cores. The channel bench is never run here, because one run takes about 25 minutes of CPU. Each figure is judged against its row as if the row held at that corner, and each call ends with one line a row that says whether it was met, missed or not measured. The target fails when a run stops. The whole target takes about 30 minutes on two cores.

The crossed corners cannot carry rows of their own in `signoff/channel.toml`. A row may name only corners that its configuration defines, and a corner defined there would hold every row that has no corner list of its own, the channel bench's rows too.

## Results

Every figure below comes from the schematic with its estimated wire loads. The figures come from one run of `make crossed` at commit 3cd00f3, which exited with 0. The yield rows rest on 10 samples a corner, which is enough for a look but not for the 0.99 of the specification's 100 samples. A row that `signoff/channel.toml` holds at fewer corners (ota_dc_gain, supply_current, low_voltage_yield, yield_open_reset) is shown at every crossed corner all the same.

| Row | Limit | ss_cold_hv | ff_hot_lv | ff_hot | ss_hot_bcs | ss_cold_bcs | ff_cold_wcs | ff_hot_lv_wcs |
|---|---|---|---|---|---|---|---|---|
| ota_noise (nV/rtHz) | at most 15 | 9.45 | 12.71 | 12.77 | 12.78 | 9.44 | 9.37 | 12.71 |
| ota_dc_gain (dB) | at least 50 | 85.7 | 78.9 | 80.1 | 80.1 | 83.9 | 84.7 | 79.1 |
| cm_phase_margin (deg) | at least 55 | 90.9 | 95.7 | 90.8 | 103.0 | 96.9 | 83.8 | 95.7 |
| startup (mV) | at most 50 | 0.28 | 3.52 | 7.85 | 0.49 | 0.40 | 2.58 | 2.15 |
| supply_current (mA) | at most 0.6 | 0.238 | 0.252 | 0.260 | 0.241 | 0.231 | 0.248 | 0.249 |
| low_voltage_yield | at least 0.99 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| yield_open_reset | at most 0.5 | 0.1 | 0 | 0 | 0 | 0.1 | 0.1 | 0 |
| clocks_sample (ns) | 3 to 10 | 5.00 | 6.09 | 5.15 | 8.60 | 6.89 | 3.66 | 6.12 |
| clocks_control (ns) | 10 to 50 | 17.1 | 22.5 | 19.4 | 30.3 | 22.7 | 13.2 | 22.6 |
| comparator_delay (ns) | at most 10 | 1.16 | 1.37 | 1.01 | 2.15 | 2.16 | 0.83 | 1.38 |
| caldac_charge (fC) | at most 0.05 | 0.0079 | 0.0097 | 0.0159 | 0.0125 | 0.0188 | 0.0106 | 0.0103 |
| thermopile_cm (V) | 0.2 to 0.3 | 0.269 | 0.219 | 0.268 | 0.219 | 0.220 | 0.269 | 0.219 |
| thermopile_cm_load (mV) | at most 2 | 0.10 | 0.27 | 0.20 | 0.24 | 0.11 | 0.10 | 0.27 |
| reset_switch (kOhm) | at most 15 | 3.78 | 5.01 | 3.65 | 7.95 | 7.26 | 2.50 | 5.01 |
| demodulator_sign (mV) | at least 5 | 21.0 | 19.3 | 19.5 | 18.9 | 25.0 | 21.3 | 16.0 |
| flicker_check | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

Every row is met at every crossed corner. The nearest to its limit is clocks_sample at ff_cold_wcs (3.66 ns against 3 ns), 0.02 ns above ff_cold (3.64 ns), because only the clock block's wire loads follow the passive corner.

## Supply bench

In the first run of `make crossed` (commit 4263ce4) the supply bench stopped at ff_hot_lv_wcs with a timestep too small at 1.326 us, where ref0 starts to rise, so supply_current had no value there. The deck then ran the trapezoidal rule at reltol = 1e-3, and v(ref0) rang by a few tens of microvolts from one time point to the next before the stop while every bias node was still. The bench now keeps the trapezoidal rule at reltol = 1e-4. It then finished at the four locked corners and the seven crossed ones (`signoff sim bench/crossed.toml supply --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_hv,ff_hot_lv,ff_hot,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_lv_wcs -j 2`), and where both settings finished the figure moved by at most 0.5 % (0.2412 to 0.2411 mA at tt, 0.2516 to 0.2503 mA at ff_cold). A run takes about 110 s instead of 50 s. Gear at reltol = 1e-3 also finished, but it read 0.262 mA at ff_hot_lv_wcs, 5 % above the 0.249 mA that both methods give at reltol = 1e-4.

## Saturation margin with hot devices and bcs passives

The yield bench leaves the least margin beyond the specification's 50 mV where the devices are hot and the passives are bcs. In the 10 samples of `make crossed` the smallest margin was 5.1 mV at ff_hot, 7.8 mV at ff_hot_lv and 12.6 mV at ss_hot_bcs, so the same corners were run with 100 samples:

    signoff sim bench/crossed.toml yield --samples 100 --corner ff_hot -j 2
    signoff sim bench/crossed.toml yield --samples 100 --corner ss_hot,ss_hot_bcs,ff_hot_lv -j 2

| Corner | Passing samples | Smallest margin (mV) | Device |
|---|---|---|---|
| ss_hot (locked) | 100 of 100 | 20.9 | xmn3 |
| ss_hot_bcs | 100 of 100 | 6.9 | xmp11 |
| ff_hot_lv | 100 of 100 | 1.5 | xmp11 |
| ff_hot | 98 of 100 | -1.5 | xmp11 |

At ff_hot, samples 19 and 39 miss by 1.5 mV and 0.1 mV, so the share would be 0.98 against 0.99 if the row held there. The specification holds the yield at the slow corner and 1.08 V alone, so the low_voltage_yield row is not missed. In both samples the OTA's PMOS source XMP11 has a vds of 0.21 V against a vdss of 0.16 V. The sources' vds is the drop of 5 uA across the bias block's rppd resistor XR1, less the P chopper switch. That drop barely moves with temperature and is lowest with bcs passives, while vdss rises with temperature. A longer XR1 would take the same millivolts from the PMOS cascodes, whose smallest margin at ss_hot is 26 mV in the same 100 samples, and from the output swing, so it is not changed here.
