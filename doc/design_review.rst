Design review of the Hatrex plan
================================

The plan was reviewed before design work by reviewers who had no part in it, working only from the
specification and the plan. Each finding below is a failing case they could show. The table keeps the case,
its severity, the fix now in the design, and the run or test that covers it. Cases that were found later,
while the plan was read a second time, follow in the same form (R1 to R4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With an RC-only loop the code-8 centre spreads by 20 to 30 % over corners and every code divides 79 GHz
       at 300 mVpp, so the search returns code 7 and a corner 5 % high lands 2.4 GHz off.
     - Critical
     - The RF port is tuned by a centre-tapped spiral (ip/spiral.spice) that resonates near 39.5 GHz with the
       feedback MIMs and the pair capacitances. The trim moves the resonance through a separate pair's
       diffusion capacitance.
     - make regen-sweep (doc/regen_sweep.md), then rows trim_centre, band_76, band_82 and sensitivity. The first
       sweep showed a trim reach of 3 % against ±10 %, so the trim became a varactor bank (D10).
   * - D2
     - Middle-of-run rounding with 1.6 GHz steps lands 1.43 GHz off, and 1.58 GHz with half a model step.
     - Serious
     - Steps near 1.2 GHz, and an even run takes the middle code nearer the end of the range it touches.
     - Logic bench cases (odd, even, touching 0 and 15, none, two equal runs). The trim search logic is not
       built yet and stands in signoff/pending.
   * - D3
     - PTAT current into rppd loads gives 0.78 times the swing at -40 °C, so the output falls to 233 mVpp.
     - Serious
     - Every sink but regen's gain stages takes the temperature-flat nbias (bandgap over rppd).
     - Row swing at slow_cold and fast_cold (bench divide).
   * - D4
     - A short noiseless run judges the start, not the loop, so sensitivity passes where it should fail.
     - Serious
     - A fixed differential kick (15 µA for 20 ps across the Gilbert outputs, about 1 mV). Division is judged on
       regen's own envelope between two late windows, confirmed by the ÷16 count.
     - tests/test_judge.py (growing and decaying envelopes in both orders, missing and garbled files), rows
       sensitivity and function.
   * - D5
     - The search waited 100 cycles against a 1 µs settling budget, so every window lost edges.
     - Serious
     - The search waits 200 cycles. The settling after the 7 to 8 step is measured at each corner.
     - Row trim_time (model and logic) and project row loop_settling: the trim bench runs benches/settling.sp,
       the macro stepped from code 7 to code 8, at every corner, and the model waits that long after each code
       change.
   * - D6
     - A die trimmed at 27 °C drifts to 76.4 GHz at 125 °C, so 82 GHz is not divided.
     - Serious
     - The tank is set by a varactor bank whose two states drift 1 to 2 % over temperature, and ngain holds the
       loop gain, which set the band's centre in the first circuit.
     - Project rows band_76_temperature and band_82_temperature (signoff/hatrex.toml): bench band at typical,
       code 8, at -40 and 125 °C. Both divide by 16 (signoff sim); the regen sweep puts code 8's band at 400 mVpp
       from below 50 to 96 and 98 GHz at -40 and 125 °C.
   * - D7
     - The CI budget did not close (206 to 700 CPU minutes).
     - Serious
     - Short judged runs, bisection in one deck, characterisation by .ac and open-loop runs.
     - Measured run times in doc/run_times.md and the CI wall time in the README: 59.4 minutes on a clean clone of
       commit 42af390 against the 30 aimed at, then 21.0 minutes on commit cfa4c8d (D17), 22.2 minutes on
       commit 5cb868f and 22.3 minutes on commit 036f827.
   * - D8
     - Vbe at -40 °C is 0.99 V, which put the quad near 1.4 V.
     - Minor
     - Quad bases at vcc - 0.55 V.
     - Rows vce and vce_high_supply (bench divide, every HBT of the macro).
   * - R1
     - Each temperature corner runs at its own code, but a die is trimmed once. A 4.5 % drift between slow_cold
       and slow_hot leaves 1.9 GHz on one side of 79 GHz where 3 GHz is needed.
     - Serious
     - Band runs of slow_cold and slow_hot at one shared code, searched on slow silicon at the production trim
       temperature.
     - make trim searches once on slow silicon at 27 °C (slow_cold with temp=27) and writes that code to
       trim/codes.spice at corner_index 4 and 5. Project rows band_76_shared_code_slow_cold,
       band_82_shared_code_slow_cold, band_76_shared_code_slow_hot and band_82_shared_code_slow_hot run bench
       band at that code.
   * - R2
     - A tolerance of ±2 counts is ±40 ppm, so an open-loop VCO 0.1 % high fails every code and the search
       returns code 8 with found low.
     - Serious
     - The count tolerance becomes an input sized for the open-loop VCO's error and drift, with off-frequency and
       drifting cases in the trim bench.
     - The tolerance is an input of rtl/trim_search.sv. The trim bench uses 494 counts (1 %). The logic bench
       has a VCO 0.1 % high, a VCO drifting by 0.5 % over the search and a stalled regen whose chain runs free
       at 79 GHz / 13.19, which fails every code (row logic_bench).
   * - R3
     - Trimming the Gilbert tails changes loop gain as well as tuning, so a corner 6.5 % low loses sensitivity and
       the run of passing codes is off-centre.
     - Serious
     - The trim switches varactor capacitance only, and the loop pair drives the tank as a current, so the loop
       gain does not follow the code (D11).
     - make regen-sweep, loop gain at every code (doc/regen_sweep.md).
   * - R4
     - The input needs a DC block that exists only in the bench. A VCO at vcc - 1 V puts the input followers at
       1.64 V.
     - Serious
     - inbuf has kit MIM coupling capacitors (1 pF) ahead of its termination, and the benches have no DC block.
     - Rows vce and vce_high_supply (the benches drive the pins with no DC block).

Review of the tank and trim change
----------------------------------

The first circuit's regen sweep showed that the trim pair moved the band by 3 % in all and that regen did not
divide at slow_hot. The tank, the trim and regen's gain tail were changed, and the change was read once more by a
reviewer with no part in it, from the specification, the limits, the plan, the first circuit's notes and netlists
and the kit's model cards. No simulation was run for that review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D9
     - A PTAT tail holds only the lower pair's gm, while the quad's conversion gain falls as 1/T, so the least
       input scales as T. At 239 mVpp at 125 °C it is 140 mVpp at -40 °C, where every code divides and the search
       lands 2.4 GHz off.
     - Critical
     - Regen's gain stages take ngain, a tail that rises about as T² (PTAT plus a PTAT-minus-CTAT term from the
       bias core). Every other tail stays on the temperature-flat nbias. On the drawn regen at code 8 the least
       input at 79 GHz is 84, 103 and 103 mVpp at -40, 27 and 125 °C at typical (regen sweep, one 19 mVpp step
       apart), but 180 and 227 mVpp at slow_cold and slow_hot (bench sensitivity), ±11.6 % at the slow process;
       the fast process at 125 °C is not run. That is open (signoff/pending, least_input_over_temperature).
     - make regen-sweep (least input at 79 GHz and at the band centre at each corner), rows sensitivity,
       function, band_76 and band_82.
   * - D10
     - The band formula overstated the selectivity. The first tank's Q of 7 predicted ±6.3 % at 300 mVpp and it
       measured ±11.3 %, so the passing run is not bounded and the search lands 2.4 GHz off.
     - Critical
     - The trim switches capacitance: a binary-weighted bank of inversion-mode sg13_hv_nmos varactor groups on
       the tuned port (sg13_hv_svaricap stops ngspice's transient at some temperatures, doc/design_notes.md), with
       a reach of ±13 % or more. The band budget is set on measured closed-loop band edges.
     - make regen-sweep (band edges at 300 and 400 mVpp at codes 0, 8 and 15 at each corner), the trim bench's
       project row trim_run_bounded, and row trim_centre.
   * - D11
     - The feedback capacitors' share of the tank capacitance changes with the code, so the high codes have more
       loop gain and the picked code leans 2.5 GHz high.
     - Critical
     - The feedback reaches the tank as a current from a loop pair instead of through coupling capacitors, so the
       bank does not set the feedback factor. On the schematic the peak loop gain held within ±1.2 % across the
       16 codes at typical. On the drawn regen it falls from code 0 to code 15 (±18 % at typical, ±24.4 % at
       slow_cold), because the gain chain's wiring loses gain as the resonance rises; that is open
       (signoff/pending, loop_gain_across_codes).
     - make regen-sweep (loop gain across codes, extracted regen), the model's H at all 16 codes, project row
       trim_run_lean and row trim_centre. The search's pick leans low at the slow corners (doc/design_notes.md).
   * - D12
     - selft and dtemp are instance parameters that an extracted netlist does not carry, so once div2_fast is
       drawn the -40 °C operating point fails again and every fast_cold row cannot run.
     - Serious
     - No product netlist sets a parameter for the simulator. The benches start the macro without relying on a
       DC operating point of the latches.
     - Every locked row at fast_cold and in the ten mismatch samples at typical, and benches/div2_fast.sp at
       every corner.

Review of the trim-centring change
----------------------------------

The drawn core met every transistor row, but the searched code's band centre missed 79 GHz by 5.9 GHz at slow_hot
and the run of passing codes was bounded only at the slow corners. The plan's tank and trim budgets were rewritten
from the drawn core's measured K, H, G and Q and a model study on the trim bench's parameter files, and its CI
budget from measured run times. One reviewer with no part in the change read it against the specification, the
limits, the circuit, the notes, the search and the model, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D13
     - One pass map places the centre only within half a step of the run's middle, and an even run leaves a whole
       step in doubt: with code 8 at 79 GHz and W = ±9.4 %, codes 4 to 11 pass and the lower middle code is
       1.72 GHz low.
     - Critical
     - The middle rule (lower or upper code on a tie, or the code nearest the run's middle in frequency) is chosen
       by the worst centre error in the model over tank shifts of up to ±1 step at each corner.
     - make middle-rule (doc/middle_rule.md): over tank shifts of up to ±1 step the worst centre error over the
       four corners was 6.74 GHz with the lower middle code, 5.86 GHz with the upper one and 5.86 GHz with the code
       nearest the run's middle in frequency on the first gain chain. On the parameter files of the clean-clone CI
       run of commit 5cb868f every rule gives 3.10 GHz, set by fast_cold's unbounded run, and at the next-worst
       corner, slow_cold, the upper and frequency rules give 2.63 GHz against the lower rule's 2.67 GHz. The search takes the upper middle code of an even run unless the run
       touches code 0 alone, and the logic bench's cases follow it. Project row trim_shift_error holds each
       corner's worst error at 1.5 GHz: 1.42, 2.49, 2.14 and 3.06 GHz at typical, slow_cold, slow_hot and
       fast_cold with the degenerated gain chain (CI run of commit 036f827), so it is missed at three corners
       (signoff/pending).
   * - D14
     - Moving the T² rise out of the RF pair puts the TIA's followers at 1.50 V Vce before any swing and
       saturates the centre-tap follower.
     - Critical
     - The RF pair takes a flat split tail with 40 ohm between its emitters, so its gain follows that resistor and
       needs no T² rise, and its loads' drop holds at 125 °C. The TIA and the loop pair keep ngain, with the TIA's
       loads at 110 ohm and the loop followers' collectors 0.2 V below vcc (D22). The input followers run at 11 mA
       to hold the LO towards 110 GHz at slow_hot. Putting the RF pair back on ngain was tried and taken back, because twice
       the quad's current at 125 °C steepened K's slope (doc/design_notes.md).
     - Rows vce and vce_high_supply at every corner, and project row conversion_slope from the trim bench's K at
       every corner (1.47 at slow_hot against 1.96 before, still over 1.3, signoff/pending).
   * - D15
     - The G budget had an empty window: a 1.6:1 spread lets the top corner's run go unbounded, and the loop pair's
       offset asks G of about 2.1 at slow_hot.
     - Critical
     - Division at 250 mVpp at slow_hot over five mismatch samples is a project row, the loop pair's offset is cured
       before G is narrowed, and the window 1.3 to 1.6 at Q ≥ 5 is named at each corner.
     - Project row least_input_mismatch (bench divide, slow_hot, 250 mVpp, samples 1 to 5), met in one of the five
       samples of the current draw (sample 4, CI run of commit 036f827), and trim_run_bounded (signoff/pending).
       The trim bench prints G at every corner (loop_gain_g): 2.54, 1.89, 1.20 and 4.47 at typical, slow_cold,
       slow_hot and fast_cold (CI run of commit 036f827).
   * - D16
     - Raising K at 110 GHz raises it at 79 GHz too, so a steeper K cure widens the band; the 8 mA followers made
       codes 0 to 12 pass and the pick 6.35 GHz low.
     - Serious
     - K's slope, H and Q move together, with G at slow_hot between 1.25 and the bounded-run limit for its Q.
     - The trim bench's K, conversion_slope and loop_gain_g at slow_hot, and rows sensitivity and trim_centre.
       With the input followers at 11 mA, K's slope at slow_hot is 1.47 and G there 1.20, the least input 242.2 mVpp
       and the trim centre 0.91 GHz from 79 GHz. A trial that raised G at slow_hot to 1.29 moved the trim centre at
       slow_cold to 2.54 GHz and was taken back (doc/design_notes.md).
   * - D17
     - The spec runs took 205 CPU-minutes and the fault check repeated the trim bench, so CI could not reach 30
       minutes, and on a slower machine the sensitivity bench ran past its limit.
     - Serious
     - CPU-minutes cut by measured levers (the transient's step and charge tolerance, the operating point found
       once in the trim bench, the agree bench started from the model's edges), the sensitivity bench's 6 ns
       counted run kept, and every bench's minutes sized for a machine twice as slow.
     - doc/run_times.md from the clean-clone CI run of commit 036f827: 22.3 minutes in all, 82 CPU-minutes of
       specification runs (205 in 42af390), and every run under a third of its bench's minutes (the longest the
       agree bench's 6.6 of 30). The README gives the whole run's time.
   * - D22
     - Loop followers reach 1.593 V Vce on fast silicon at 125 °C and 3.465 V (bench breakdown, ffbd015).
     - Serious
     - Collectors on vfol, 0.2 V below vcc. The ngain clamp (D19) is not built.
     - Project rows vce_hot_fast_76 to vce_hot_typical_79, make crossed.
