# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Core and bias

- **Mirror ratio read from narrow fingers.** The first NMOS replica used 1.6 um fingers against the core's 5 um ones, and mirrored about twice high, so the core sat near 0.5 mA and did not start at tt. Narrow devices have a lower threshold in this kit. The replica now uses 2.5 um fingers at a ratio of 16.
- **NMOS threshold near 0.7 V at L = 0.15 um.** A plain mirror with the gate bias well above threshold put the core into the voltage-limited regime (1.2 V swing, NMOS in triode at the trough, tank common mode pulled to 0.5 V). The dynamic-bias sense pair in nbias now compares the core source node with a 0.19 V target and relaxes the gate bias once the class-C current builds up.
- **Common-mode loop that could only strengthen the PMOS.** With the error pair pulling on the PMOS replica alone, the loop could not weaken the PMOS once nbias relaxed the NMOS, so the common mode ran up to 1.2 V and the oscillation died at ss_hot. The first device's current is now mirrored back onto VBP, which makes the loop act both ways.
- **Common-mode loop tail that collapsed with the common mode.** A resistor tail set its current from VCM itself, so the loop lost its authority exactly when the common mode sagged. The tail is now a mirror from its own EN-gated reference.
- **Slow common-mode filter.** A 10 pF, then a 50 pF filter on VCM as dominant pole made the loop too slow to follow nbias after the oscillation started. The common mode swung between 0.6 and 1.3 V for hundreds of ns. The filter was removed and the pair degenerated, so the loop is fast with a low gain.
- **Squegging of the class-C source networks.** With 36 pF on each source (4.3 ns with the network's 180 ohm) the envelope oscillated at 40 MHz between 0.54 and 0.92 V at tt. The capacitors are now 10.8 pF (2 ns), and the envelope ripple at tt fell to 1.6%.
- **Bank switch nodes pulled to VDD.** Off switches with their nodes at VDD would see the supply plus the tank swing across their oxide (about 2.4 V at ff_cold). The first fix, an NMOS pull-up a threshold below VDD, still peaked at 2.06 V at ff_cold (1.33 V peak differential swing), since the pull-up creeps above VDD minus a threshold when nothing loads it. The off level is now VMID, the filtered VDD/2 of the varactor reference, through a transmission gate; the nodes peak at 1.56 V at ff_cold, and no DC flows in either state.
- **Gate bias that could not reach 1 V at ss, 85 C.** The sense pair fed VBN from its own drain, so VBN could not rise above the pair's tail node, about 0.88 V at 1.62 V. The core then held only 0.47 mA and the oscillation died at VTUNE 0.3 V (0.0046 V of swing). A run with VBN forced to 1.0 V gave 0.70 V. VBN is now fed by a PMOS source of 11 units that stays saturated to about 1.1 V, and the pair's other half sinks from it through an NMOS mirror of 3.
- **Standard PMOS reference diode at ss, 85 C.** The first unit reference under a pfet_01v8 diode took 1.0 V of Vsg at 1.62 V and gave 8 uA instead of 18 uA, and the pair sat 1.1 V above its inputs. The reference, its mirrors and the sense pair are now pfet_01v8_lvt.
- **Sense pair that balanced at the wrong current.** With 6 units into VBN and a mirror of 2, the balanced pair left the replica a third of the current the target asks for, so the core source node settled 30 mV low and the loop stayed near its rail. The source is now 11 units and the mirror 3: balanced, the pair leaves the replica its share at the target current. In a schematic run at tt (code 2, VTUNE 0.9 V) the nbias block now draws 138 uA against its 60 uA budget, and the core 1.37 mA against 1.2 mA.
- **Swing after a re-enable at ss_hot.** After EN was low for 100 ns and high again, the swing 250 ns later came back 3.0% under the swing before (0.782 against 0.806 V, extracted core). While EN is low the precharge clamp sinks the off-state leakage of MP, and it was tied to VMID, which rose from 0.813 to 0.851 V in a run at ss_hot and recovers only through 300 kohm and 10 pF. The common-mode loop then held the tank 30 mV higher. The clamp now takes VPRE, the unfiltered VDD/2 tap of the reference ladder, and the swing comes back within 0.4% at every corner.
- **Weak precharge clamp.** The standard NMOS clamps saw only about VDD/2 of gate drive over VMID and left the tank 0.13 to 0.18 V off VMID after 100 ns at ss (a schematic run of pbias alone). They are now low-threshold devices of the same size.
- **Common mode at start-up (open).** At ss_cold the NMOS gate reaches threshold about 40 ns after EN while the PMOS gate is still near VDD, since the kick into the PMOS replica flows only once VBN is above an NMOS threshold. The tank common mode falls to 0.13 V before the PMOS conducts (excursion 0.68 V against 0.1 V; 0.43 to 0.45 V at the other corners). Three tries, none kept: 0.8 pF from the inverted EN onto VBP moved VBP by 0.55 V at the edge, but the step coupled into TN through the PMOS coupling capacitor and the common mode still fell to 0.29 V; a fixed kick of 4 reference units into the PMOS replica cut the excursion at ss_cold to 0.31 V and t90 to 86 ns, but the common-mode loop, with a gain near 3, could not trim the fixed kick and left the common mode 0.17 V high in steady state; a PMOS in series with the NMOS gate source, gated by VBP so that the NMOS waits for the PMOS, kept the core from starting at ss_cold and ff_cold. The common-mode loop needs more gain before this row can be met.
- **Model about 1% low at tt.** The sweep of all eight codes put the model 0.87 to 1.02% under the loaded VCO at tt, with the same sign at every code, while the model fitted its fixed capacitance to an oscillator run at code 3. The model now takes every block's admittance from drive runs at the oscillation amplitude, with a floating drive across the tank so that the common-mode loop keeps its own level, and the coil with its series resistance. The sweep on the extracted core (make sweep-bands) reads it 0.61% high at worst at tt (code 0, VTUNE 1.5 V) and within 0.2% at ss_cold, before the gate-feed change below.

## Tuning paths

- **VT fed through 20 kohm.** The varactor wells took VTUNE through 20 kohm, whose noise gave 18 to 23 nV/rtHz on VT at 1 MHz and an FM term near -108 dBc/Hz at ss_hot. The feed is now about 100 ohm with 20 pF on VT, which keeps the same 42 dB of second-harmonic isolation at the pin. The tuning bench now reads 3.8 to 4.7 nV/rtHz on VT, most of it the 1 kohm source of the bench, and -120.6 to -124.1 dBc/Hz (schematic, estimate).
- **Varactor gates following the tank common mode (open).** The gates are fed from their reference through 100 kohm with about 3.7 pF on each gate node, so above 0.4 MHz they follow the tank common mode through the 3 pF coupling capacitors. The tuning bench reads 58 to 101 nV/rtHz of gate common mode at 1 MHz and -94.5 to -99.9 dBc/Hz (schematic, estimate, worst at ss_hot), where the budget is -120 dBc/Hz, about 4.4 nV/rtHz at the 309 MHz/V that the bench reads at tt. Three tries, each estimated with the bench's noise deck at tt and none kept:
  - A quieter PMOS bias. The kick device in nbias (1.5/0.15 um) and the error pair of the common-mode loop (4 x 2/0.15 um) lead the noise of the tank common mode. With the kick device at 4 x 6/1 um and the pair at 8 x 6/0.5 um the gate common mode fell only from 77 to 50 nV/rtHz, because the core's gate resistors, the core devices and the common-mode sense resistors leave about 25 nV/rtHz on the tank and the 100 kohm feeds add 10 nV/rtHz of their own.
  - Lower gate feeds from a stiff reference, on top of the quieter bias. 20 kohm with 100 pF on the reference gave 26 nV/rtHz, about 4 kohm with 100 pF 9.3 nV/rtHz, and about 1.2 kohm with 1 nF 4.8 nV/rtHz. Feeds of 4 kohm and below load the tank by 5 to 17%, and the reference capacitors would take 0.05 to 0.5 mm2.
  - The gates fed from VDD through about 4 kohm, the stiffest quiet node on the macro: 9.1 nV/rtHz, with the same loading, and the varactor's C-V transition moved to the top of the VTUNE range.

  An amplifier that holds the gate common mode was not tried, because single devices of 80 to 640 um2 at 25 to 200 uA read 4.6 to 10 nV/rtHz at 1 MHz (input-referred, tt), so an error pair alone would leave at least 6.5 nV/rtHz on the gates. The path needs a tank common mode that is quiet at 1 MHz, which a floating current-reuse tank with resistive common-mode sensing does not give, or a varactor arrangement that rejects the common mode without resistors of a few kohm on the gates.

  A centre-tapped coil with a capacitor at the tap was then put into a copy of the bench's gate noise deck at tt (extracted core, coil halves coupled with k = 0.6, an ideal capacitor). There the tank common mode is a node of about 170 ohm at 1 MHz, held by the two core devices and the common-mode loop and driven by the noise of the bias nodes through the plant's gain of about 15. 100 pF at the tap moved the tank common mode only from 108 to 107 nV/rtHz, 1 nF to 52 nV/rtHz and 10 nF to 5.9 nV/rtHz, so a tap capacitor of any size that the macro can hold does not quiet it. The same deck puts the nbias kick device (60 nV/rtHz of gate common mode) and the error pair of the common-mode loop (33 nV/rtHz) ahead of every other source.

- **Gate feeds and bias noise.** The varactor gates now take 3.9 kohm feeds from a 51 pF gate-oxide reference, the nbias kick device is 5 x 3 um over 1.2 kohm and the pbias error pair 3 x 0.5 um (m = 8). The tuning bench reads -113.4 to -118.8 dBc/Hz on the gate path (extracted core, the CI run of eb4cb20), 4.1% of tank loading, and the swing at ss_hot fell from 0.712 to 0.666 V. Tries not kept: 3.9 kohm feeds with the old bias devices (-111.4 dBc/Hz at ss_hot, the kick device still led); about 27 pF on the reference (-111.5 at ss_hot); a MOS capacitor under the MIMs, which the kit's capm.10 rule and Magic's tap reach rule forbid; 1 kohm feeds with 1 nF on the reference (-119.4 at ss_hot, 9.3% loading, noise deck only).

## Phase noise

- **FM terms added in power.** The first phase estimates added the FM terms of VT, the varactor gates, the core bias and the tank common mode as if independent, which gave -107.2 dBc/Hz at ss_hot. The tank common mode reaches the frequency directly (-34 to -50 MHz/V) and through the gate reference in phase, and the two add in amplitude. The tuning module now runs one noise analysis whose output is the sum of each node's voltage times its sensitivity, which gives -105.0 dBc/Hz of FM alone at ss_hot for the same circuit.
- **Common part of the single-ended ISF.** A charge into one tank node is half common mode, and the common-mode loop restores the tank common mode over hundreds of ns, so that part of the injected phase had not settled at the 15 ns read. Through its DC term of -0.45 it put the NMOS flicker at -104 dBc/Hz at tt. The device terms now take the differential part of each node's ISF, and the common-mode path stays with the FM term.
- **Phase noise at ss_hot, first tries.** The estimate missed -108 dBc/Hz at ss_hot, where the picked code runs at VTUNE 0.69 V with Kvco near 345 MHz/V and the tank common mode carries 66 nV/rtHz at 1 MHz from the thermal noise of a dozen bias resistors through the plant's gain. Three tries, estimated with the phase bench at ss_hot on the extracted core (signoff sim runs on the working tree before commit 621bd4b, the FM part with the correlated sum): the gate feeds and quieter bias above (kept, -105.0 dBc/Hz of FM); 1.9 kohm feeds (drawn and DRC clean, -105.8, 0.8 dB better at twice the feed loading, not kept); 1.9 kohm feeds with half the error-pair degeneration and 50 pF or 150 pF more on the gate reference, in a copy of the noise deck (-108.0 and -108.7 of FM alone, -107.1 and -107.7 with the device terms). No single source leads the rest: the bench's 1 kohm VT source, the two gate feeds and the nbias resistors each give 0.8 to 1.6 Hz/rtHz of the 5.6 Hz/rtHz of frequency noise left. The row needs a tank common mode that is quiet at 1 MHz.
- **FM transfers from a DC point.** The FM term took its transfers from .noise at the operating point with the bias nodes held at their oscillating averages, where MN and MP sit in saturation at a fraction of their class-C current. Against 1 MHz tones in steady oscillation at tt it read the tank common mode per VBN current at 2.25 kohm instead of 0.40 kohm and the frequency per VBP current 2.6 dB high, so its breakdown put the wrong sources first. The FM model now replaces MN and MP with a stand-in from current steps into the oscillating circuit (`frolc/tuning.py`), which reads within 0.11 dB of the tones at tt and 0.88 dB at ss_hot (`doc/tones.md`, make tones-check on commit abe30b1).
- **Stand-in without the varactor's columns.** The first stand-in had columns for the core's own nodes only, so a tone into the varactor gates or VT moved the tank common mode 11 dB and 45 dB less in the model than in the tone runs: the varactor's voltages move the swing, and the swing moves the core's currents. The stand-in now has a column for the gate common mode and one for VT, from the steps of their held references, and reads both within 0.1 dB at tt.
- **FM steps read too early at ss_hot.** Read over the last 15 ns of 80 ns, the NMOS source step still moved by 6.4% at ss_hot, where the swing settles with about 21 ns. The steps now run 160 ns and are read over the last 20 ns.
- **More bypass on VBP.** In the FM model's noise deck at ss_hot (CI run of d384f23), 20 pF more from VBP to VDD took the FM term from -106.5 to -101.3 dBc/Hz and 50 pF to -98.2, because the bypass takes the common-mode loop's gain at 1 MHz away and that loop holds the tank common mode against the other sources. VBN takes the bypass instead (100 pF gave -107.9), which the review of the planned change found to slow the start-up past its limit (DR24-1).
- **VBN bypass with more common-mode loop gain.** 100 pF of nfet_01v8 gate on VBN and the pbias error-pair degeneration halved, edited into copies of the extracted nbias and pbias netlists and their schematics (signoff sim on a working copy of 7ff7b64, not drawn). The phase bench at ss_hot read -107.9 dBc/Hz against -105.8 (FM term -108.5, NMOS flicker -122.3), with the nbias kick device, MN and the pbias error pair leading the FM sources. At ss_cold the start-up bench saw no oscillation in 400 ns, and the loop bench at ss_hot and ff_cold failed its settle check before the steps, since VBN now moves about 50 times slower. Not kept (DR24-1).
- **VBN reservoir precharged while EN is low.** For DR24-1, 100 pF of nfet_01v8 gate was switched onto VBN at the EN edge by a low-threshold transmission gate and precharged through 300 kohm from a ladder tap while EN was low (start-up runs at ss_cold and ff_cold on copies of the CI netlists of d384f23, with pbias and the kick at four times the current). From VDD/2 it reached 90% at ss_cold in 122 ns but with a ripple figure of 9.9%, and from 2/3 of VDD in 59.8 ns at ss_cold and 25.1 ns at ff_cold, but VBN was still 0.03 to 0.08 V from its level at 400 ns: the bias loop moves 100 pF by about 0.02 V in 100 ns, and no tap sits within 20 mV of the 0.98 to 1.04 V that VBN needs at every corner. A first gate of standard devices could not pass the charge at ss_cold. Not kept, so the loop bench would also have needed microseconds.
- **More common-mode loop gain with the scaled blocks.** With the error-pair degeneration at 1/6 and 1/8 of the old value instead of 1/4, edited into copies of the extracted leaves, the noise deck gained 0.3 and 0.5 dB of FM at ss_hot, and the loop bench read 61 to 64 degrees at ss_hot and ss_cold, but failed its settle check there, where the source node still drifted by 13 to 17% of the bias step after the common-mode step. Those runs still had the 1 uA bias step, which the scaled blocks made too small (below). Rerun on the blocks of 62bcb25 with the 4 uA step and 1.5 times the gain (signoff sim on a working copy), the loop bench passed its settle check but read 45.2 degrees at ss_hot and 48.1 at ss_cold against the 45-degree limit, while the phase bench at ss_hot gained 0.6 dB (-109.87 dBc/Hz). Not kept, since the gain needs a compensated loop first (DR24-5).
- **Phase noise at ss_hot, the bias blocks at four times the current.** After the VBN bypass, the FM model's noise deck (CI run of d384f23, copies of the extracted leaves with devices repeated in parallel) put the FM term at ss_hot at -108.3 dBc/Hz with pbias and the kick device at four times the current, and -109.3 with nbias too, against -106.5. The change was drawn and run with the phase bench at ss_hot (signoff sim on the working tree before it was committed): -107.3 dBc/Hz in total, FM -109.3 as the deck said, but the NMOS flicker term rose from -116.4 to -113.2, since the differential ISF's zero crossing moved by about 0.08 rad against the NMOS conduction. Kept, with the next two.
- **Gate feeds and NMOS gate resistor halved.** With the bias noise down, the two 3.9 kohm varactor feeds and the 20 kohm NMOS gate resistor gave a sixth and a tenth of the FM term at ss_hot. At 1.9 and 10 kohm the phase bench at ss_hot read -108.5 dBc/Hz (FM -110.7, NMOS flicker -115.0), but the swing bench at ss_hot read 0.6085 V against 0.6 V, since the feeds take 9 to 11% of the tank loss. The nbias current target is now 5% higher, which gives 0.618 V and -108.6 dBc/Hz. The feeds also took tuning_gate at ss_hot from -116.1 to -119.2 dBc/Hz, still short of -120, where their own noise alone gives -119.4 to -120.4 (DR24-11). -111 dBc/Hz at ss_hot is not reached (DR24-8): MN's channel noise, the bench's VTUNE source and the NMOS flicker term are left.
- **Kick resistor at an exact quarter.** The second review found the scaled kick resistor 3.5 times lower instead of 4, so it was drawn at 294 ohm against 1190. CI on 96cd6b6 then read -108.25 dBc/Hz and a swing of 0.6108 V at ss_hot, against -108.58 and 0.6177 V at 362 ohm. The common-mode loop, at a gain of 3, corrects only part of the PMOS drive that the kick asks for, and the stronger kick left the tank 0.12 V over VMID at ss_hot. The phase and swing benches at ss_hot at 362, 454 and 588 ohm read -108.58, -108.92 and -109.30 dBc/Hz and 0.618, 0.625 and 0.634 V, with the start-up at ss_cold at 97.5, 100.4 and 104.5 ns. The kick now has 588 ohm, half the old resistor, which leaves the tank 0.09 V over VMID.
- **State of the FM steps not settled.** With the bias blocks at four times the current, the biased start rings in the common-mode and current loops until about 200 ns at ss_hot, so the FM steps restarted from the 150 ns state drifted by 105% of the NMOS source step and the bench stopped. The state now runs 250 ns.
- **Loop bench step too small.** The current target's resistors are a quarter of their old value, so the 1 uA step moved the source node by 3.6 mV instead of 14.6 mV, and the drift left from the common-mode step (0.46 mV) failed the settle check at ss_hot and ss_cold. The step is now 4 uA.
- **Core PMOS gate slow to turn off.** With four times the MIM on VBP, the 1 um pull-up left VBP 331 mV under VDD at ss_cold 50 ns after EN fell (pbias_off row, 10 mV), so MP would still conduct while the clamp precharges the tank. The pull-up is now 4 um, and the row's bench sinks 120 uA from VBP before EN falls, the kick current of the scaled blocks.
- **Wide bias fingers too far from their taps.** Drawn with 12 to 20 um fingers, the scaled nbias and pbias rows broke the latch-up rules (diffusion within 15 um of a tap) in 51 places. They are drawn with fingers of 6 to 10 um, twice as many.
- **Saving the oscillator state.** `print all` printed every point and cut long vector names, so the state is written with `write` as a binary raw file. An `.ic` on BSIM4's internal body nodes is ignored, so they restart at 0 V, which costs about 1e-4 rad.
- **Restart check over the pulse cycle.** The check read a 1.5 mrad jump, which was the integration error of the breakpoint cycle that every run shares. It now compares only the cycles before the first pulse.
- **Linearity point at the ISF's maximum.** The largest h of TN, whose ISF is negative almost all round, lay near zero and gave a ratio of 2.056. The check now takes the largest |h| and the largest |h| at least a quarter cycle away.
- **ISF runs at 4 ps.** With a 20 ns settle and an 8-cycle read they took 1100 to 1236 CPU-s a corner. A 5 ps grid (Gamma within 0.003 of a 2 ps grid), a 15 ns settle and a 5-cycle read hold the differential ISF and cost about 850 CPU-s.
- **Reference grid without the pulse breakpoints.** A reference run without the PWL time points sat 1.4 mrad from a zero-charge run with them, comparable to the injected shifts, so every run carries the same 97 time points.

## Buffers and dividers

- **Self-biased first inverter dead at ss, -40 C.** At L = 0.15 um, Vthn + |Vthp| is about 1.6 V against a 1.62 V supply, so a trip-point bias sits in weak inversion with a gain of 0.24 at 3.2 GHz. The NMOS and PMOS gates are now coupled separately, the NMOS self-biased and the PMOS mirrored from an EN-gated res_high_po reference.
- **DC offset behind the class-A stages.** A DC-coupled second stage missed the next stage's trip point by 0.3 V, which was dead at ss_hot and gave 35 to 53% duty. Stage 3 is now AC-coupled and self-biased at its own trip point, and the output stages are built from the same unit inverter.
- **Tank load of 27 to 37 kohm from the buffer.** The feedback resistor is Miller-divided by the stage gain. It is now split into R, C to ground and R, which lifts the load to 77 kohm or more.
- **LO duty under mismatch at ss_cold.** Over 20 mismatch samples the duty of the LOP chain reached 44.5% (sigma 1.6%), because the nominal duty there already sat at 47 to 48%. Runs with mismatch in one stage at a time gave sigma 0.99% from the third stage, 0.88% from the fourth and 0.42% from the fifth, almost all of it the 0.84 um NMOS fingers, which the kit gives 24 mV of threshold sigma against 13 mV for one 1.68 um finger. The self-biased third stage sets a duty near its trip point over VDD (48% at -40 C, 50% at 85 C), and the rise and fall imbalance of the output stages added to that drift. The third stage is now twice the old unit inverter with a single 1.68 um NMOS, the fourth stage has one 1.26 um NMOS under slower PMOS, and the fifth has seven PMOS fingers over 0.98 um NMOS, so the output stages lift the duty by 1 to 2%. The worst sample at ss_cold is now 47.8% (sigma 0.92%). Tries not kept:
  - A foot under the first output stage, to match the one under the third stage, moved the worst sample to 40.8%.
  - The third stage biased from OUT cut sigma to 0.68%, but three inverters and the 28 kohm feedback made a ring oscillator, so the LO toggled with no tank signal and would give a false count in test mode.
  - A smaller fourth stage (two PMOS fingers, one 0.84 um NMOS) narrowed the corner spread but raised sigma to 1.5 to 1.9% at ss_cold.
- **3.2 GHz division under mismatch at ss_cold.** In 6 of 20 mismatch samples the chain gave no DIV16 edge with 3.2 GHz and 0.3 V peak at the buffer input. Those were the samples where the buffer's output stage could not finish its edges: the LO peaked at 1.15 to 1.36 V with 31 to 40% duty, and the TSPC failed, or its output stayed low for only 190 to 225 ps, about what a minimum-size static stage needs at ss, -40 C (190 ps with nominal devices). The buffer change for the duty rows brings the LO there to 1.52 to 1.60 V and 45 to 51%, and the clock inverters and the forward path of both latches of the static stage are now twice minimum, which lets it work down to about 125 ps of low clock for about 40 uA more. Tries not kept: a wider TSPC evaluation foot (it loads the LO further and left one sample failing), an inverter ahead of the TSPC (its output fell only to 0.6 V in the worst sample), and a falling-edge TSPC (its PMOS evaluation stack was too slow at ss, -40 C for samples near nominal).
- **Leakage of a disabled chain at fast devices and 85 C.** The corner crossing at 1.62 V read 204 nA against 100 nA, through the 1 um PMOS fingers of the first, second and fourth stages. The first two stages now have EN-gated feet, so FIRST and SECOND rise to VDD and their PMOS fingers see no drain-source voltage, and the fourth-stage PMOS is drawn at L = 0.17 um, which leaks about 2 nA/um there against 26 nA/um at 0.15 um. The chain now draws 8.2 nA at ff, 85 C, 1.62 V. Drawing the PMOS of the first two stages at L = 0.18 um in place of the feet also cut their leakage, but the larger gates lowered the tank load resistance at ss_cold to 70 kohm.
- **TSPC dividing by 3 at ss, -40 C with low MIM.** The precharge of node B (one 0.84 um PMOS) could not finish in the low phase of the clock. It is now two 1 um fingers.

## Logic and benches

- **Loop steps taken during the start-up tail.** The loop bench started from the EN edge, and at ss_cold the tank common mode was still settling from its start-up dip (0.2 V at 100 ns, 0.82 V at 210 ns) when the common-mode step came at 200 ns. The tail read as overshoot, a phase margin of 24 degrees on the extracted core and 39 to 45 degrees on the schematic. The bench now starts biased, as the other steady-state benches do, and fails unless each node drifted by less than a tenth of its step in the 40 ns before it. At ss_cold the extracted core then reads 69.8 degrees.

- **Reset test blind to a reset at time zero.** TRST_N started at 0, Icarus saw no falling edge and the reset never fired. TRST_N now starts at X, and the check skips the first nanosecond after reset so that gate delays do not count.
- **Premature DONE after a short window.** A 2-cycle window can close before its opening has crossed back into the TCLK domain, so DONE could rise before the count was final. DONE now also waits until the returning window has been seen high.
- **Transistor-level logic check too slow.** A 20 ps step with the default solver reached 181 ns in 6 minutes and then stopped with "Timestep too small". The check now runs with a 0.1 ns step, the KLU solver and Gear integration.
- **Whole-circuit counts read from the wrong plot.** The deck read the count outputs after `linearize`, whose new plot holds only the vectors it was given, so an 18-minute run ended without a count. The counts are now read before it.
- **Gear integration at a 20 ps step.** The whole-circuit run put the tank 2.1% below a 4 ps run (tt, code 3: 2363 against 2414 MHz), enough to move the LO out of the band. The run now uses trapezoidal integration with a 20 ps ceiling, 0.7% below the 4 ps run (0.4% at 15 ps, which did not fit the CI time); the count is judged against the tank frequency of the same run, and the LO offset stays on the pending list.
- **KLU solver in the whole-circuit run.** With KLU, about 1.4 times as fast, the whole-circuit run failed its first nanoseconds ("timestep too small" on EN, Newton steps of -1e6 V in the varactor model) at one corner or another with either integration method and with gmin at 1e-15 S. With the default sparse solver, 150 s runs at all four corners got past the start with both methods, so it stays. While this was chased, the tail node of the nbias sense pair turned out to be held by no device with EN low; an NMOS now holds it at VSS.
- **Sign-off over an hour.** CI on 5db3864 took 81.9 minutes. The phase benches ran two ngspice processes each and held the cores for the first 25 minutes, so the whole-circuit runs, the longest single runs at 22 to 34 minutes, started 24 to 28 minutes in, and the code-0 count, a project row listed after the short mismatch samples, started at 49 minutes. Of each flag sample, 60% was a trip-point ramp that no row judges, and the loop, re-enable and calibration runs took the 4 ps ceiling of the frequency runs. The project rows now list the long runs first, CI runs one ngspice process per sign-off slot, the trip ramp is left to make sweep-trip, those three runs take an 8 ps ceiling (within 0.2 degrees, 0.001 of the swing ratio and 0.1% of the calibration levels of the 4 ps runs at ss_cold and ss_hot), and the whole-circuit run releases TRST_N at 45 ns (20 ns for code 0 at ff_cold) instead of 80 ns. CI on d384f23 took 50.4 minutes. Two cuts were not kept. FM steps on a 20 ps grid took half the time and stayed within 0.76 dB of the tones, but read the frequency transfers 0.1 to 0.2 dB low, which flatters a row met by 0.2 dB at tt. The start-up run at 8 ps doubled its ripple figure at ss_cold (0.26% against 0.13%), since the envelope takes the largest sample of each half cycle.
- **Band bench printing the wrong code.** The loop that prints the model's table reused the name of the picked code, so the bench printed code 7 for a run made at code 2.

- **Counter flow hold margin.** With setup and hold margins of 0.1 ns in the stock flow, the fast-corner hold slack (a removal check on the timer reset) came out at +0.092 ns after routing, against +0.107 ns estimated after the tree. Margins of 0.2 ns give +0.229 ns.
- **Planted varactor slip too small.** Two of three varactor rows still left a covering code at tt and ff_cold, so the planted model fault would have passed there. One row broke the drawn gate buses. The kept slip draws every row with 20 gates (30 a side).

## Amplitude detector and comparator

- **Comparator kickback.** A bare StrongARM kicked both hold nodes by about 40 mV a cycle, and the peak follower and the replica recover at different rates, which left a 9 mV offset (trip near 441 mV). A static PMOS preamplifier ahead of the latch brought it within 1 mV.
- **Followers that averaged.** Followers at 2 uA with W/L = 2 sat in moderate inversion and conducted all cycle. They now run in weak inversion (W/L = 5, 0.25 uA each).
- **Detector load on the tank.** Followers of W = 6 loaded each tank node with 10.8 fF. W = 2.5 brought it to 4.85 fF.
- **Replica density.** A replica at a third of the followers' density moves the wrong way against the rectification deficit. Simulation put the best ratio at 5 to 6 times the followers' average density at every corner, and the replica runs at 5 times.
- **V-to-I start-up.** Pulling the PMOS diode gate hard overshot the shifted gate by 0.48 V with a 250 ns tail. A start-up that lifts the bias through a long device and releases once it is up cut this to about 160 ns at tt. A copy with the wrong W/L left the follower 20 mV low and was rescaled.
