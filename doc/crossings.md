# Corner crossings

frolc is specified from 1.62 to 1.98 V and from -40 to 85 C. The four sign-off corners pair slow devices with low supply and fast devices with high supply, and they move the resistors and MIM capacitors in step with the transistors. The crossings below put the other ends against each other: supply and temperature against the devices, and the passives against the transistors. We ran the shortest bench of each block once at each crossing, outside CI, to find any block that stops working or misses a row there.

## Crossings

| crossing | devices | res, cap | VDD | temperature | reached with |
|---|---|---|---|---|---|
| slow, cold, high supply | ss | high | 1.98 V | -40 C | `--corner ss_cold --at vdd=1.98` |
| fast, hot, low supply | ff | low | 1.62 V | 85 C | `--corner ff_cold --at temp=85 --at vdd=1.62` |
| ss_rescap_low | ss | low | 1.62 V | 85 C | `--corner ss_rescap_low` |
| ff_rescap_high | ff | high | 1.98 V | -40 C | `--corner ff_rescap_high` |

The two passive corners are defined in `sweeps/crossings.toml`, which includes the locked limits and lists the benches below. CI does not read it.

## Runs

Every figure is from commit 01f91fa, with every block on its schematic and estimated wire loads. No block was drawn at that commit. Each crossing ran as one command from the project root, with at most two simulations at once. The flag bench ran on nominal devices only (`--samples 0`).

| crossing | command | time |
|---|---|---|
| slow, cold, high supply | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ss_cold --at vdd=1.98 --samples 0 -j 2 --out build/signoff/crossings/slow_cold_high` | 235 s |
| fast, hot, low supply | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ff_cold --at temp=85 --at vdd=1.62 --samples 0 -j 2 --out build/signoff/crossings/fast_hot_low` | 260 s |
| ss_rescap_low | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ss_rescap_low --samples 0 -j 2 --out build/signoff/crossings/ss_rescap_low` | 239 s |
| ff_rescap_high | `signoff sim sweeps/crossings.toml swing startup buffer divider flag --corner ff_rescap_high --samples 0 -j 2 --out build/signoff/crossings/ff_rescap_high` | 234 s |
| ff_rescap_high, swing and startup again | `signoff sim sweeps/crossings.toml swing startup --corner ff_rescap_high -j 2 --out build/signoff/crossings/ff_rescap_high` | 233 s |

Every run completed and every command exited with 0. The first ff_rescap_high run read a varactor netlist without its 5 fF gate wire loads, an edit that was made while it ran. Swing and startup were therefore run again on an export of 01f91fa, and the table gives those figures. The two runs differ by less than 0.1% (1.1339 against 1.1333 V of swing, 60.10 against 60.13 ns of t90).

## Results

"Not judged" marks a row whose `corners` key leaves the crossing out: the swing row names ss_hot only, and the detector and comparator budgets name tt only. Their figures are printed for reference. Note that `signoff sim` puts the `--corner` list in place of each row's corners, so it prints the swing row as met at every crossing.

| block | figure | row | limit | slow, cold, 1.98 V | fast, hot, 1.62 V | ss_rescap_low | ff_rescap_high |
|---|---|---|---|---|---|---|---|
| loaded oscillator | swing.vpk_diff_v | swing | at least 0.6 V | 1.140, not judged | 0.844, not judged | 0.897, not judged | 1.133, not judged |
| loaded oscillator | startup.t90_ns | startup | at most 200 ns | 70.23, met | 48.77, met | 59.28, met | 60.13, met |
| loaded oscillator | startup.ripple_pct | envelope_stability | at most 2 % | 0.208, met | 0.304, met | 0.208, met | 0.176, met |
| loaded oscillator | startup.cm_excursion_v | startup_common_mode | at most 0.1 V | 0.571, missed | 0.284, missed | 0.488, missed | 0.405, missed |
| buffers | buffer.duty_pct | lo_duty | 45 to 55 % | 50.01, met | 51.67, met | 52.85, met | 49.91, met |
| buffers | buffer.duty_lop_pct | lo_duty_lop | 45 to 55 % | 50.35, met | 51.74, met | 52.97, met | 50.25, met |
| buffers | buffer.idd_off_na | buffer_off_current | at most 100 nA | 0.047, met | 203.9, missed | 7.62, met | 0.453, met |
| dividers | divider.ratio_3g2 | divider_ratio | 15.99 to 16.01 | 16, met | 16, met | 16, met | 16, met |
| detector and comparator | flag.set_350mv | flag_set | at least 1 | 1, met | 1, met | 1, met | 1, met |
| detector and comparator | flag.clear_500mv | flag_clear | at least 1 | 1, met | 1, met | 1, met | 1, met |
| detector and comparator | flag.vcm_ua | flag_vcm_current | -0.1 to 0.1 uA | 0.0155, met | 0.0210, met | 0.0231, met | 0.0144, met |
| detector and comparator | flag.det_ua | flag_detector_current | at most 80 uA | 16.04, not judged | 16.45, not judged | 15.40, not judged | 17.39, not judged |
| detector and comparator | flag.cmp_ua | flag_comparator_current | at most 20 uA | 9.84, not judged | 9.15, not judged | 9.34, not judged | 9.56, not judged |

The swing bench picked band codes 1, 5, 7 and 0 at the four crossings, in the order of the table. The flag rows ask for 20 mismatch samples, so their entries here hold for nominal devices only. The crossings configuration carries none of the project's own rows, so `signoff sim` judged only swing, startup and envelope_stability, and the other entries were compared with their limits from the printed figures.

## Misses

- **Common mode at start-up.** The excursion misses at every crossing (0.28 to 0.57 V), as it does at the sign-off corners (0.684 V at ss_cold). It is already an open row, and the crossings add no new case.
- **Buffer off current at ff, 85 C, 1.62 V.** A disabled buffer draws 204 nA against 100 nA. No sign-off corner puts fast devices at 85 C, and the worst there is 7.6 nA at ss_hot. An operating point of the disabled buffer at this crossing gives 216 nA, all of it subthreshold leakage of the 1 um by 0.15 um pfet_01v8 fingers with their gates at VDD. The first and second stages each leak 52 nA (four fingers at 13 nA into the self-biased NMOS), and the first output stage (node FOURTH) leaks 112 nA (four fingers at 28 nA with the full supply across them). The NMOS devices and the EN switches add less than 1 nA. With more drain bias the leakage is expected to be higher still at ff, 85 C and 1.98 V, which none of the crossings covers.

## Not run

- The whole-circuit benches (`whole` and `whole_code0`), about 20 minutes a corner.
- The band bench, and with it the band edges, band margin, model agreement and bank switch peak at the crossings. The loops, tuning and re-enable benches. The logic bench has no corner.
- Mismatch samples of every row that has them (flag set, clear and VCM current, and the LO duty and divider ratio mismatch rows).
- Other combinations inside the ranges, such as ff at 85 C and 1.98 V.

Since 01f91fa the core, band bank, varactor, nbias and pbias have been drawn and enter the sign-off extracted, and the fixed bank capacitance, the precharge clamp and the VT feed of the loaded oscillator have changed. The buffer, divider, detector and comparator netlists and their testbenches are unchanged, so those rows stand. The swing and startup figures above are for the schematic oscillator of 01f91fa, and these two benches must be run again at the crossings on the extracted leaves.
