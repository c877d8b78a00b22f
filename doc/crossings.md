# Corner crossings

frolc is specified from 1.62 to 1.98 V and from -40 to 85 C. The four sign-off corners pair slow devices with low supply and fast devices with high supply, and they move the resistors and MIM capacitors in step with the transistors. The crossings below put the other ends against each other: supply and temperature against the devices, and the passives against the transistors. We ran the shortest bench of each block once at each crossing, outside CI, to find any block that stops working or misses a row there.

## Crossings

| crossing | devices | res, cap | VDD | temperature | reached with |
|---|---|---|---|---|---|
| slow, cold, high supply | ss | high | 1.98 V | -40 C | `--corner ss_cold --at vdd=1.98` |
| fast, hot, low supply | ff | low | 1.62 V | 85 C | `--corner ff_cold --at temp=85 --at vdd=1.62` |
| ss_rescap_low | ss | low | 1.62 V | 85 C | `--corner ss_rescap_low` |
| ff_rescap_high | ff | high | 1.98 V | -40 C | `--corner ff_rescap_high` |

The two passive corners are defined in `sweeps/crossings.toml`, which includes the locked limits, takes the library and drawn leaves of the sign-off configuration and lists the benches below. CI does not read it.

## Runs

The loaded oscillator (swing and startup benches) ran at commit c07a228. There the core, band bank, varactor, nbias and pbias come from Magic's extraction with parallel devices merged, and the coil, common-mode sense, buffers and detector are schematics. The buffers, dividers, detector and comparator ran at commit 01f91fa, where every block is a schematic with estimated wire loads. None of these four blocks is drawn, and their netlists and testbenches are the same at both commits. Every command ran from the project root with at most two simulations at once, and the flag bench ran on nominal devices only (`--samples 0`).

| crossing | benches | commit | command | time |
|---|---|---|---|---|
| slow, cold, high supply | swing, startup | c07a228 | `signoff sim sweeps/crossings.toml swing startup --corner ss_cold --at vdd=1.98 -j 2 --out build/signoff/crossings/slow_cold_high` | 412 s |
| fast, hot, low supply | swing, startup | c07a228 | `signoff sim sweeps/crossings.toml swing startup --corner ff_cold --at temp=85 --at vdd=1.62 -j 2 --out build/signoff/crossings/fast_hot_low` | 365 s |
| ss_rescap_low, ff_rescap_high | swing, startup | c07a228 | `signoff sim sweeps/crossings.toml swing startup --corner ss_rescap_low,ff_rescap_high -j 2 --out build/signoff/crossings/rescap` | 734 s |
| slow, cold, high supply | all five | 01f91fa | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ss_cold --at vdd=1.98 --samples 0 -j 2 --out build/signoff/crossings/slow_cold_high` | 235 s |
| fast, hot, low supply | all five | 01f91fa | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0 -j 2 --out build/signoff/crossings/fast_hot_low` | 260 s |
| ss_rescap_low | all five | 01f91fa | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ss_rescap_low --samples 0 -j 2 --out build/signoff/crossings/ss_rescap_low` | 239 s |
| ff_rescap_high | all five | 01f91fa | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ff_rescap_high --samples 0 -j 2 --out build/signoff/crossings/ff_rescap_high` | 234 s |
| ff_rescap_high | swing, startup | 01f91fa | `signoff sim sweeps/crossings.toml swing startup --corner ff_rescap_high -j 2 --out build/signoff/crossings/ff_rescap_high` | 233 s |

Every command of this table exited with 0, and every run gave its figures. The first ff_rescap_high run at 01f91fa read a varactor netlist without its 5 fF gate wire loads, an edit that was made while it ran, so swing and startup were run again on an export of 01f91fa. The two differ by less than 0.1%.

## Results

"Not judged" marks a row whose `corners` key leaves the crossing out: the swing row names ss_hot only, and the detector and comparator budgets name tt only. Their figures are printed for reference. Note that `signoff sim` puts the `--corner` list in place of each row's corners, so it prints the swing row as met at every crossing.

| block | figure | row | limit | slow, cold, 1.98 V | fast, hot, 1.62 V | ss_rescap_low | ff_rescap_high |
|---|---|---|---|---|---|---|---|
| loaded oscillator | swing.vpk_diff_v | swing | at least 0.6 V | 1.143, not judged | 0.833, not judged | 0.893, not judged | 1.111, not judged |
| loaded oscillator | startup.t90_ns | startup | at most 200 ns | 81.13, met | 54.69, met | 68.76, met | 67.08, met |
| loaded oscillator | startup.ripple_pct | envelope_stability | at most 2 % | 0.177, met | 0.377, met | 0.217, met | 0.163, met |
| loaded oscillator | startup.cm_excursion_v | startup_common_mode | at most 0.1 V | 0.618, missed | 0.311, missed | 0.521, missed | 0.441, missed |
| buffers | buffer.duty_pct | lo_duty | 45 to 55 % | 50.01, met | 51.67, met | 52.85, met | 49.91, met |
| buffers | buffer.duty_lop_pct | lo_duty_lop | 45 to 55 % | 50.35, met | 51.74, met | 52.97, met | 50.25, met |
| buffers | buffer.idd_off_na | buffer_off_current | at most 100 nA | 0.047, met | 203.9, missed | 7.62, met | 0.453, met |
| dividers | divider.ratio_3g2 | divider_ratio | 15.99 to 16.01 | 16, met | 16, met | 16, met | 16, met |
| detector and comparator | flag.set_350mv | flag_set | at least 1 | 1, met | 1, met | 1, met | 1, met |
| detector and comparator | flag.clear_500mv | flag_clear | at least 1 | 1, met | 1, met | 1, met | 1, met |
| detector and comparator | flag.vcm_ua | flag_vcm_current | -0.1 to 0.1 uA | 0.0155, met | 0.0210, met | 0.0231, met | 0.0144, met |
| detector and comparator | flag.det_ua | flag_detector_current | at most 80 uA | 16.04, not judged | 16.45, not judged | 15.40, not judged | 17.39, not judged |
| detector and comparator | flag.cmp_ua | flag_comparator_current | at most 20 uA | 9.84, not judged | 9.15, not judged | 9.34, not judged | 9.56, not judged |

The swing bench picked band codes 0, 4, 6 and 0 at the four crossings, in the order of the table. The flag rows ask for 20 mismatch samples, so their entries hold for nominal devices only. The crossings configuration carries none of the project's own rows, so `signoff sim` judged only swing, startup and envelope_stability, and the other entries were compared with their limits from the printed figures.

At 01f91fa, with the oscillator on its schematic, the same benches gave the figures below. They are kept to show how far the drawn leaves, and the tank changes that came with them, moved the oscillator.

| figure | slow, cold, 1.98 V | fast, hot, 1.62 V | ss_rescap_low | ff_rescap_high |
|---|---|---|---|---|
| swing.vpk_diff_v | 1.140 | 0.844 | 0.897 | 1.133 |
| startup.t90_ns | 70.23 | 48.77 | 59.28 | 60.13 |
| startup.ripple_pct | 0.208 | 0.304 | 0.208 | 0.176 |
| startup.cm_excursion_v | 0.571 | 0.284 | 0.488 | 0.405 |
| band code | 1 | 5 | 7 | 0 |

## Misses

- **Common mode at start-up.** The excursion misses at every crossing (0.31 to 0.62 V), as it does at the sign-off corners (0.684 V at ss_cold on the schematic). It is already an open row, and the crossings add no new case.
- **Buffer off current at ff, 85 C, 1.62 V.** A disabled buffer draws 204 nA against 100 nA. No sign-off corner puts fast devices at 85 C, and the worst there is 7.6 nA at ss_hot. An operating point of the disabled buffer at this crossing gives 216 nA, all of it subthreshold leakage of the 1 um by 0.15 um pfet_01v8 fingers with their gates at VDD. The first and second stages each leak 52 nA (four fingers at 13 nA into the self-biased NMOS), and the first output stage (node FOURTH) leaks 112 nA (four fingers at 28 nA with the full supply across them). The NMOS devices and the EN switches add less than 1 nA. With more drain bias the leakage is expected to be higher still at ff, 85 C and 1.98 V, which none of the crossings covers.

## Not run

- The whole-circuit benches (`whole` and `whole_code0`), about 20 minutes a corner.
- The band bench, and with it the band edges, band margin, model agreement and bank switch peak at the crossings. The swing bench picked code 0, the top band, at slow, cold, 1.98 V and at ff_rescap_high, so the upper band edge is the one to check there. The loops, tuning and re-enable benches. The logic bench has no corner.
- Mismatch samples of every row that has them (flag set, clear and VCM current, and the LO duty and divider ratio mismatch rows).
- Other combinations inside the ranges, such as ff at 85 C and 1.98 V.

Magic's extraction without merged devices is too slow for these benches. At ca1e07a, where the sign-off configuration took the leaves that way, `signoff sim sweeps/crossings.toml swing startup --corner ss_cold --at vdd=1.98 -j 2 --out build/signoff/crossings/slow_cold_high` stopped both benches after their 20 minutes, and the swing, startup and envelope_stability rows were not measured:

```
swing ss_cold vdd=1.98: the command of bench swing had not finished after 20 minutes (patience = 3 triples every time-out)
startup ss_cold vdd=1.98: the command of bench startup had not finished after 20 minutes (patience = 3 triples every time-out)
```

The first tank run of the swing bench had not ended after 20 minutes there, against 76 s on the schematic and about 150 s with merged devices.

## What came of it

- The disabled buffer chain leaks 204 nA at fast devices, 85 C and 1.62 V, mostly through the 1 um PMOS fingers of the first, second and fourth stages with their gates at VDD. The case is kept as the project row `buffer_off_current_hot` (`at = {temp = 85, vdd = 1.62}` on ff_cold), which stayed in `signoff/pending` until the chain was mended (8.2 nA in the CI run of 77b3c69).
- The common-mode excursion at start-up misses at every crossing, as it does at the sign-off corners, and stays listed under `startup_common_mode`.
- Every other block kept working and met its rows at all four crossings.
