Design review
=============

The plan was reviewed before any design work; the review worked cases by hand and simulated
nothing. Twelve faults came out (DR1 to DR12), and a second reading
of the plan added two more cases (R2-1 and R2-2). The table gives each failing case, its
severity, the fix that went into the design, the run that covers it and its state in the first
cut. "Open" cases are listed in ``signoff/pending``. Figures in the state column are from the
schematic, in the sign-off run of ``.ci/run`` on commit 6242a57 (2026-12-25), unless they name
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - id
     - failing case
     - severity
     - fix
     - covering run
     - state
   * - DR1
     - Peak followers conduct only near the peaks and read 33 to 63 mV a node below a DC-matched
       replica, so a 0.5 V swing reads low; detector outputs near 0.3 V at ss_cold are below an
       NMOS comparator pair.
     - high
     - Replica at five times the followers' average current density, the best ratio in
       simulation; PMOS-input StrongARM with a static preamplifier, working down to 0.25 V.
     - ``flag`` bench, 20 samples at every corner; the trip amplitude on a slow ramp by ``make sweep-trip``
     - run; flag rows met at every corner over 20 samples, trip 423 to 437 mV (nominal devices, ``make sweep-trip``)
   * - DR2
     - 160 MHz a band with a 35 MHz step leaves 20.75 MHz a side, less than the model's 1%.
     - high
     - At least 175 MHz a band, taken at the corner's own swing, and a 30 MHz step.
     - ``band`` bench prints the code and both margins; ``make sweep-bands`` runs all eight codes
       at both VTUNE ends (recorded in the datasheet)
     - run; the picked code covers the band at every corner with transistor margins of 48.3 MHz
       or more on the extracted core (the CI run of eb4cb20, after DR15); ``make sweep-bands`` on the
       extracted leaves reads the model within 0.98% at every code, both VTUNE ends and every corner
   * - DR3
     - Varactor gates at VDD/2 centre the C-V transition at VTUNE 0.42 to 0.62 V, so f(0.9 V)
       sits above the band.
     - high
     - Varactor gates MIM-coupled and biased from a filtered 2/3 VDD tap (1.2 V at 1.8 V); the
       model picked the covering code whose f(0.9 V) was nearest 2.44 GHz (replaced by the rule of DR15).
     - ``band`` bench (f at 0.3, 0.9 and 1.5 V), ``whole`` at tt
     - run
   * - DR4
     - Varactor gates on the tank make the tank common mode an FM input with the full Kvco.
     - high
     - MIM-coupled varactor gates fed through 3.9 kohm from a 51 pF reference; one joint FM term
       for VT, the gate common mode, the core's gates and sources and the tank common mode in the
       phase model, since they share noise sources.
     - ``phase`` bench
     - open; the phase estimate misses -108 dBc/Hz at ss_hot, ss_cold and ff_cold (-105.8, -107.9
       and -108.0 dBc/Hz, and -108.2 at tt), the FM term 85 to 95% of it (the CI run of d384f23),
       listed in ``signoff/pending``
   * - DR5
     - Two current references in one series stack differ by 8 to 9% and slew the common mode
       into triode within 15 ns of EN.
     - high
     - nbias is the one current reference; the PMOS gate has one DC controller, the common-mode
       loop, with a replica kick from the nbias reference; TP and TN precharged to VDD/2.
     - ``startup`` bench prints the common-mode excursion (project row ``startup_common_mode``)
     - open; excursion 0.713 V at ss_cold on the extracted core (the CI run of 77b3c69), on the
       pending list
   * - DR6
     - Loop stability taken by .ac at the non-oscillating operating point.
     - high
     - Loops stepped during steady oscillation.
     - ``loops`` bench (whole-loop steps)
     - run; worst margin 62.1 deg at ff_cold in steady oscillation, and the EN off-on re-enable
       run restarts within 144 ns at every corner with the swing back within 0.4% (the CI run
       of 77b3c69)
   * - DR7
     - The comparator-to-logic path was simulated nowhere, and a same-edge capture races.
     - high
     - The logic captures the SR latch on the falling TCLK edge; AMPLOW read through the whole
       circuit at every corner.
     - ``whole`` bench at every corner; the counter's self-checking bench
     - run; AMPLOW low after DONE at all four corners
   * - DR8
     - The plan's tank Q of 9 does not fit the kit's varactor Q.
     - medium
     - Tank Q budgeted at 7.5, short-channel varactor units.
     - ``swing`` at ss_hot; tank-impedance sweep not built yet
     - run; swing 0.712 V at ss_hot on the extracted core (the CI run of 77b3c69);
       tank-impedance sweep not built
   * - DR9
     - Three different top frequencies in the plan.
     - medium
     - Dividers correct to 3.2 GHz at every corner, DIV16 constrained at 5.0 ns, 13-bit count.
     - ``divider`` bench at 3.2 GHz at every corner (project row ``divider_ratio``)
     - run at 3.2 GHz; the whole-circuit count with code 0 and VTUNE 1.5 V at ff_cold is off by
       -0.29 counts (the CI run of 77b3c69)
   * - DR10
     - A resistor reference gives 0.74 of typical current at ss_hot.
     - medium
     - Size for at least 0.75 V at ss_hot.
     - ``swing`` at ss_hot
     - run; 0.712 V at ss_hot on the extracted core (the CI run of 77b3c69) meets the 0.6 V
       row, under the plan's 0.75 V sizing aim
   * - DR11
     - The VCO level left out the buffer and detector loads.
     - medium
     - ``frolc_vco`` holds both buffer chains and the detector; every tank bench and the model
       use it.
     - ``band`` at tt against ``whole.lo_mhz``
     - run; the whole bench reads 1% under the band bench at tt, most of it the 20 ps step (pending)
   * - DR12
     - A slow common-mode loop needs microseconds of RF transient.
     - medium
     - Fast common-mode loop; envelope ripple over the last 100 ns of a 400 ns run.
     - run time of the whole sign-off in CI
     - run; see the CI time in the results
   * - R2-1
     - A V-to-I shift current returning through the common-mode sense pair lifts the tank by
       53 mV and the threshold to 0.53 V, so a 0.5 V swing sets the flag.
     - high
     - The detector takes no DC current from VCM; the flag bench drives only TP and TN through
       the real sense pair and prints the VCM current.
     - ``flag`` bench (project row ``flag_vcm_current``)
     - fixed; VCM current within 0.07 uA over 20 samples at every corner
   * - R2-2
     - Off band switches with nodes pulled to VDD see about 2.46 V at ff_cold.
     - high
     - Off nodes held at VMID, the filtered VDD/2 of the varactor reference, through a
       transmission gate (an NMOS pull-up a threshold below VDD still peaked at 2.06 V).
     - ``band`` bench prints the switch peak with code 0 at every corner (project row
       ``bank_switch_peak``)
     - fixed; 1.56 V at ff_cold

Review of the first circuit
---------------------------

The first circuit (commit cb71299) was read against its size comments and the waveforms of
its CI run, with a few short schematic runs, and one reviewer with no part in the design read
the specification, the plan and the circuits. Nine more cases came out (DR13 to DR21). The
states below name the CI run they come from, each with the five drawn leaves of the core
extracted. Noise and FM figures are estimates from .noise with the bias nodes held at
their oscillating averages.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - id
     - failing case
     - severity
     - fix
     - covering run
     - state
   * - DR13
     - The varactor gates follow the tank common mode above the 0.47 MHz corner of their 100 kohm
       feeds, 75 to 96 nV/rtHz at 1 MHz, about -100 dBc/Hz at tt and -96 dBc/Hz at ss_hot.
     - high
     - 3.9 kohm gate feeds from a 51 pF gate-oxide reference, a quieter kick device and error
       pair (4.1% of tank loading). The earlier tries are recorded with the design failures.
     - ``tuning`` bench (the FM model at VTUNE 0.9 V), project row ``tuning_gate`` at every corner
     - open; -116.1 dBc/Hz at ss_hot, -116.6 at tt, -118.2 at ss_cold and -120.8 at ff_cold with the FM model from the
       oscillating circuit (the CI run of d384f23), listed in ``signoff/pending``
   * - DR14
     - 20 kohm in series with VTUNE gives 18 to 23 nV/rtHz on VT, about -108 dBc/Hz at ss_hot.
     - high
     - About 100 ohm with 20 pF on VT, the same second-harmonic isolation at the pin.
     - ``tuning`` bench (the FM model at VTUNE 0.9 V), project row ``tuning_vt``
     - fixed; -120.7 dBc/Hz at tt and -124.1 dBc/Hz at best with the FM model from the oscillating
       circuit (the CI run of d384f23)
   * - DR15
     - The code nearest 2.44 GHz at 0.9 V kept 9.7 MHz above 2483.5 MHz at ss_cold.
     - high
     - The model picks the covering code with the largest smaller margin, and a code covers only
       with model margins of 1% or more.
     - ``band`` bench, project row ``band_margin`` (25 MHz at every corner)
     - fixed; the transistor margins of the picked code are at least 34.2 MHz (ss_cold) at every corner (the CI run of 77b3c69)
   * - DR16
     - The model fits its fixed capacitance to an oscillator run of the kind it is compared with.
     - medium
     - Block susceptances from drive simulations, the coil with its resistance, no fitted term.
     - ``model_agreement`` and all codes at both VTUNE ends
     - fixed; no fitted term, model agreement 0.62% (ff_cold) at worst (the CI run of eb4cb20),
       within 0.98% at every code and both ends in ``make sweep-bands``
   * - DR17
     - .noise across the cycle with only TP and TN held puts the gates at their bias levels.
     - medium
     - Every terminal of each noisy device held at its transient value.
     - phase model, its known-answer test
     - fixed; each transistor's terminals held, its gate on its own network behind a choke
       (``frolc/noise.py``, ``tests/test_noise.py``); the arithmetic's known-answer tests in
       ``tests/test_phase.py``
   * - DR18
     - Charge-injection ISF runs drift more than the injected shift unless they share one grid.
     - medium
     - One fixed grid, each injection restarted from one saved steady state.
     - phase model, its linearity check and the CI time
     - fixed; every run's time vector must equal the reference's, double-charge ratios
       1.975 to 2.012 at every corner, ISF runs 14 to 16 CPU-minutes a corner, CI 56.5 minutes
   * - DR19
     - ``signoff/sweeps.toml`` held every locked row but only the sweep benches.
     - medium
     - The sweep configuration moved to ``sweeps/``; ``.ci/run`` runs every configuration in
       ``signoff/``.
     - ``.ci/run``
     - fixed
   * - DR20
     - Start-up waits on the bias chain; at ss_cold the common mode falls to 0.13 V.
     - low
     - Kicks in parallel from the EN edge. Three tries are recorded with the design failures.
     - ``startup`` bench on the extracted core, project row ``startup_common_mode``
     - open; t90 150.4 ns at ss_cold, but the common mode still dips by 0.71 V (the CI run of 77b3c69)
   * - DR21
     - ``frolc_vco`` carried no wiring between the blocks.
     - low
     - Tank wiring of 23 fF (TP) and 24 fF (TN) at the ``frolc_vco`` level, from the floorplan's
       route lengths.
     - ``band`` bench on the extracted leaves
     - fixed; the picked code covers the band with 34.2 MHz or more at every corner, model error at most 0.41% (the CI run of 77b3c69)

Review of the drawn core and the phase-noise model
--------------------------------------------------

The landed core and phase model (commit b7f8369) were read again, and 1 MHz tones were
injected into the steady oscillation of the extracted core at tt and ss_hot and compared with
the phase bench's held noise deck run as ``ac`` with the same currents. Three more cases came
out (DR22 to DR24). DR24 asks for a circuit change and stays open until that change is made.
The states name the runs they come from, each on the extracted leaves of the core, and every
noise or FM figure is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - id
     - failing case
     - severity
     - fix
     - covering run
     - state
   * - DR22
     - The FM term, 89 to 96% of the estimate, took its transfers from .noise at a DC point with
       the bias nodes held, where MN and MP sit in saturation at a fraction of their class-C
       current. A tone at tt read the tank common mode per VBN current at 0.40 kohm against
       2.25 kohm in that deck, so the breakdown of the term could not guide the circuit work.
     - high
     - MN and MP replaced in the FM deck by a stand-in from current steps into the oscillating
       VCO (their admittance at 1 MHz between the core gates, sources and tank common mode),
       every other block at its operating point; the phase bench prints the five largest sources.
     - ``make tones`` at tt and ss_hot against the FM model (``doc/tones.md``); ``phase`` bench
     - fixed; the model reads within 0.11 dB of the tones at tt and 0.88 dB at ss_hot
       (``make tones-check`` on abe30b1). The five largest sources lead with MN's channel noise at
       the offset (12 to 20%) and the nbias kick device and sink diode (the CI run of d384f23)
   * - DR23
     - The VBN and VBP steps of the tuning bench were read 5 to 25 ns after each edge, while the
       core gates follow them 6 to 8 ns behind.
     - medium
     - The core gates, the core sources, the tank, the varactor reference and VT are stepped
       themselves, each in its own run from one steady state with a reference run on the same
       time grid, and read over the last 20 ns of 160 ns. The model fails when the reference
       drifts by more than 20% of a step or a step still moves by more than 5% at the end.
     - ``tuning`` and ``phase`` benches, ``tests/test_tuning.py``
     - fixed; the steps still move by at most 0.44% of their size at the end and the reference
       drifts by at most 13.9% of a step, both at ss_hot (the CI run of d384f23)
   * - DR24
     - Even with the right transfers the estimate misses -108 dBc/Hz at the slow corners. The
       tank common mode follows VBP about one to one at 1 MHz, Kvco at the operating point is
       309 to 345 MHz/V against a band mean of 171 to 197, and the varactor gate reference, 2/3
       of VDD, gives -197 MHz/V of supply pushing.
     - high
     - Quiet VBP and VBN at 1 MHz, a varactor bias that is not a fraction of VDD, and the ss_hot
       NMOS flicker term next. Not made yet; the first planned change and its review are in the
       next section.
     - ``phase_noise`` at every corner
     - open; -105.8 dBc/Hz at ss_hot, -107.9 at ss_cold, -108.0 at ff_cold and -108.2 at tt (the
       CI run of d384f23), listed in ``signoff/pending``

Review of the phase-noise change
--------------------------------

The first change planned for DR24 was tried in the FM model's noise deck of the phase bench (the
CI run of d384f23, with elements added at the top level; the core stays the stand-in taken from
the oscillating circuit, so the figures are first-order estimates of the FM term in dBc/Hz):

.. list-table::
   :header-rows: 1

   * - change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - none
     - -108.5
     - -106.5
     - -108.4
     - -108.1
   * - 20 pF more from VBP to VDD
     -
     - -101.3
     -
     -
   * - 100 pF more from VBN to VSS
     - -110.6
     - -107.9
     - -110.5
     - -112.2
   * - pbias error-pair degeneration halved
     - -109.2
     - -107.4
     - -109.1
     - -108.6
   * - both of the last two
     - -111.3
     - -109.1
     - -111.7
     - -112.7
   * - both, and the varactor's sensitivities scaled by 0.6
     - -113.2
     - -111.4
     - -113.7
     - -114.0

More bypass on VBP makes the term worse, because it takes the common-mode loop's gain at 1 MHz
away, and that loop holds the tank common mode against the other sources. The planned change
was therefore: about 100 pF of MOS capacitance on VBN, the pbias error-pair degeneration halved
for more loop gain, the varactor split into segments on staggered gate references that do
not follow VDD, and the NMOS flicker term after that. The change and the plan, and nothing else,
went to a separate review, which worked the cases below with hand sums and small runs of kit
devices outside the project's netlists. The VBN bypass and the higher loop gain were then
dropped for the change described in the next section, which closes DR24-1, DR24-5 and DR24-7.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - id
     - failing case
     - severity
     - fix
     - covering run
     - state
   * - DR24-1
     - 100 pF of MOS capacitance on VBN needs about 53 pC to reach the 0.94 V start level at
       ss_cold. The reference can give about 0.1 mA, so VBN takes at least 0.7 us, against the
       200 ns start-up limit, and relaxing it to class-C slows by the same factor.
     - high
     - Keep the small bypass on the dynamic-bias node and add a bounded fast charge from the EN
       edge, or a reservoir precharged while EN is low; then check the relaxation.
     - ``startup`` bench at ss_cold and ss_hot, run at least 1 us past t90
     - closed; with the bypass edited into the extracted nbias netlist, the start-up bench at
       ss_cold saw no oscillation in 400 ns (``doc/failures.md``), and the change made keeps
       VBN's bypass at its old time constant
   * - DR24-2
     - The change misses its own -111 dBc/Hz at ss_hot. The terms outside the FM term add up to
       -114.1 dBc/Hz there, so the VBN and loop-gain tries give -107.9 dBc/Hz in total, and with
       Kvco at 0.6 of today's -109.5 dBc/Hz.
     - high
     - Take the NMOS flicker term into the same change and find 2.5 dB more on the ss_hot FM term,
       where VBP is still the largest node. State the goal for the whole estimate.
     - ``phase`` bench at ss_hot, the project row ``phase_noise_margin``
     - open; the same try read -107.9 dBc/Hz in the phase bench at ss_hot, as the sum above
       gave, and the change made reads -109.3 there (DR24-8)
   * - DR24-3
     - From the kit's varactor equations at each corner's swing, gate references 0.2 V apart
       bring the peak Kvco to 0.81 to 0.92 of today's, not 0.6. About 0.4 V apart is needed
       (0.67 at best at ff), and then a band that tunes 200 MHz at ss_cold today tunes about
       160 MHz, under 175 MHz.
     - medium
     - Set the stagger from the kit curve at each corner's swing, and enlarge the varactor by
       about 25% with its Q cost in the tank budget if 0.4 V is used.
     - ``band`` bench and ``make sweep-bands`` at every corner, ``phase`` bench
     - open
   * - DR24-4
     - Supply pushing at tt, code 2: the part that does not come from the gate reference is +8.7,
       +9.4 and -34.8 MHz/V at VTUNE 0.3, 0.9 and 1.5 V. A reference that moves 0.25 V a volt of
       VDD (a PMOS diode) still gives -58 MHz/V at 1.5 V, so only one that moves under 0.16 V a
       volt passes, which needs a self-biased reference with its own start-up circuit.
     - medium
     - A self-biased, supply-independent reference with a start-up device, always on within its
       2 uA, and a start-up run for it.
     - ``supply`` bench (pushing at 1.75 and 1.85 V), a VDD ramp with EN low at ss_cold and
       ff_cold
     - open
   * - DR24-5
     - Two poles alone give at least 70.5 degrees at a loop gain of 3, so today's 66 to 71
       degrees already hold a third pole or a delay. Fitted models leave 9 to 48 degrees at a
       gain of 6, with the crossover 1.7 to 2.1 times higher.
     - medium
     - Compensate the common-mode loop for the new crossover, or keep today's gain until the
       loop bench shows margin.
     - ``loops`` bench at every corner
     - closed; the change made keeps the gain, and the loop bench reads 51.9 to 58.8 degrees.
       1.5 times the gain on the drawn blocks reads 45.2 degrees at ss_hot and 48.1 at ss_cold,
       for 0.6 dB of phase noise there, so more gain needs the loop compensated first
   * - DR24-6
     - Halving the degeneration raises the pair's transconductance only 1.53 times at 20 uA a side
       (best gm/Id of 28 /V at ss_hot), so the noise-deck try overstates the loop-gain change.
     - low
     - State the pair current and resistors, and rerun the try at the gain they give.
     - ``loops`` bench, noise deck at ss_hot
     - fixed in the record; the noise-deck tries halved the resistors themselves, so their
       figures carry the gain that results, and only the plan's "twice the gain" was wrong
   * - DR24-7
     - With DR24-1 unfixed, the start-up bench needs about 5 us and the whole-circuit bench about
       2 us of simulated time, some 350 CPU-minutes against a 60-minute CI on 8 cores.
     - medium
     - Fixing DR24-1 removes it.
     - ``startup`` and ``whole`` benches timed at ss_cold
     - closed with DR24-1

Change made for the phase noise
-------------------------------

The change made instead keeps the bias loops as they were and lowers the noise they put on
VBN and VBP:

- nbias and pbias keep their topology, and every current and conductance in them is four
  times the old value (widths, resistor widths and the MIMs on VBN, VBP, VTG and SNF). The
  noise current of a bias device grows as the root of its current while the node impedances
  fall as the current, so the noise on VBN and VBP at 1 MHz halves. Loop gains and the time
  constants inside the blocks stay.
- The varactor gate feeds go from 3.9 to 1.9 kohm and the NMOS gate resistor of the core from
  20 to 10 kohm, since their own noise was a sixth and a tenth of the FM term at ss_hot once
  the bias noise had fallen.
- The current target of nbias rises by 5%, because the feeds take 9 to 11% of the tank loss
  and left the swing at ss_hot 1.4% over its limit.
- After the review below, the kick resistor was set to half its old value, since a weaker kick
  leaves the tank common mode nearer VMID (``doc/failures.md``).

On the extracted leaves (``signoff sim`` on the working tree before the change was committed;
model estimates for the phase noise), the phase bench at ss_hot read -107.3 dBc/Hz with the
bias blocks alone (FM term -109.3, NMOS flicker -113.2), -108.5 with the feeds and the gate
resistor, and -108.6 with the current target (FM -110.5, NMOS flicker -115.5). tt, ss_cold and
ff_cold read -112.3, -111.1 and -113.7 before the current target was raised. The swing at
ss_hot was 0.618 V. With the kick resistor at half, the CI run of 5d02a79 reads -109.3 dBc/Hz
at ss_hot (FM -111.5, NMOS flicker -116.1) and 0.634 V of swing there. The change and its
figures, before the current target and the kick resistor were set, went to a second review of the same kind, which
checked the noise scaling, the supply current (about 3.5 mA at tt), the feed and gate-resistor
values and the loop bench's new step, and found:

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 18 12

   * - id
     - failing case
     - severity
     - fix
     - covering run
     - state
   * - DR24-8
     - The change misses the 3 dB margin at ss_hot. Without the FM term the terms there add
       to -112.6 dBc/Hz, so -111 needs an FM term of -116, and the two FM parts the change
       leaves alone (MN's channel noise and the 1 kohm VTUNE source) already give -114.2.
       One more doubling of the bias blocks would cost about 1 mA and take the supply row to
       its limit.
     - high
     - Stop scaling. Lower Kvco at the operating point (band pick or varactor arrangement) and
       the NMOS flicker term.
     - ``phase`` bench, ``phase_noise_margin`` row
     - open
   * - DR24-9
     - The feeds and the gate resistor add 95 to 118 uS of loss at ss_hot (4.9 to 6.1% of the
       tank), and the figures of the other rows were taken without them. The swing row's
       margin falls from 9% to about 4%.
     - medium
     - Rerun swing at both VTUNE ends, loops, start-up and re-enable at every corner and the
       phase bench at every corner with the whole change.
     - the CI run that lands the change
     - fixed; the current target was raised and every bench runs in CI on the whole change
   * - DR24-10
     - The new resistors are 4.05 to 4.31 times lower, not 4, and the kick resistor only 3.5
       times, which lowers the kick-to-replica ratio by 4 to 8%. The NMOS flicker term moved
       +3.2 dB and then -1.9 dB with changes that do not touch the core, more than the margin
       of the phase row.
     - medium
     - Draw the kick resistor an exact quarter. Show that the flicker term converges in time
       step, charge and cycle points, and give its spread.
     - ``phase`` bench, a convergence run of the ISF
     - open; the kick resistor is no longer scaled but chosen from phase and swing runs at
       ss_hot, at half the old value (``doc/failures.md``). The flicker term follows a shift of
       the differential ISF's zero crossing of about 0.08 rad against the NMOS conduction, and
       its convergence is not shown
   * - DR24-11
     - Lower feeds cannot close ``tuning_gate``. The tank common mode reaches the gate common
       mode at 1 MHz at 0.12 with the old feeds, 0.11 with the new ones and 0.105 with none,
       since VGB's 50 pF is 3.2 kohm there.
     - low
     - Lower VGB's impedance at 1 MHz with more capacitance or a low-impedance reference.
     - ``tuning`` bench
     - open
