# Design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic unless a note
says otherwise, and each names the bench and corner that gave it.

## Spiral model cancelled its own flux
The first spiral model wrote both half-windings from the outer terminal to the centre tap with a positive
coupling factor, so a differential current opposed the flux. The differential inductance came out at 62 pH
instead of 217 pH, and the tuned port resonated at 57 GHz (.ac of the tank at typical). The n half is now written
from the tap outwards, and an .ac of the spiral alone gives 217 pH at 10 GHz.

## Tank resonance too low, band centred near 60 GHz
With 121 fF feedback capacitors and an Nx=8 trim pair, the tank resonated at 30 GHz, and regen divided best near
60 GHz at the input (regen development bench at typical). The feedback capacitors were cut until the .ac of the
tank peaked at 39.5 to 40 GHz.

## Kick by initial condition did not converge
The first kick set a 1 mV step by .ic after a first operating point. The operating point with the .ic held failed
to converge ("Transient op failed") at 3.465 V and in five of ten mismatch samples, in bench divide. The kick is now
a 15 µA, 20 ps differential current pulse from the bench across the Gilbert outputs, which needs no constrained
operating point.

## Loop gain far too high for selectivity
The first regen (6 mA Gilbert tail, 300 ohm feedback) divided from 64 to 94 GHz with 300 mVpp at its LO port, and
its least input from 50 ohm was 50 to 100 mVpp between 70 and 88 GHz (make regen-sweep at typical, code 8). A
band that wide lets every code pass the search, the failing case of D1 in doc/design_review.rst. The Gilbert
tail went to 4 mA and the feedback to 200 ohm.

## TIA output loaded by the output amplifier
The first output amplifier took its input from the TIA collectors through 150 fF. Its input and Miller capacitance
put about 50 fF on the TIA output, a pole near 29 GHz, and the loop gain at 39.5 GHz fell to 1.13 with 300 mVpp at
the LO port (open-loop regen development bench, typical). The amplifier now takes the loop followers' outputs,
and the same bench gives 1.41.

## Divider clock lost to regen's offset
In mismatch sample 5 of bench divide at typical, regen divided (470 mVpp on the tank) but its outputs carried a
70 mV differential offset on a 230 mVpp swing, and the first static divider stalled, so the output sat still. The
divider's clock now comes from an AC-coupled amplifier after the TIA, while the loop keeps its own followers.

## Divider sinks sized at half current
The first ECL sizing counted one 0.5 mA unit per 5 µm of sink width instead of per 10 µm, so the tails ran at
half current and the divider swing was about 260 mVpp (ECL development bench, typical). Every sink is now sized
at 10 µm per 0.5 mA.

## Input match short of -10 dB at the slow corners
The input followers' own capacitance sits on the termination node. With 48 ohm legs, 1 pF coupling and a 100 ohm
rppd between each follower and its sink, S11 over 76 to 82 GHz is -10.6 dB at typical, -12.5 dB at fast_cold, but
-9.7 dB at slow_cold and -8.8 dB at slow_hot (inbuf development bench, .ac). The specification sets no input-match
limit, so this stays a known shortfall.

## Bias start-up too slow, then overshooting
The first start-up kick of the bias cell stopped once the core reached about 1 % of its current, so the core
amplifier slewed its compensation at about 0.1 V/µs and settling took 9.5 µs at typical (bench startup). The kick
now pre-charges the amplifier outputs. That first overshot 2.5 times on ntrim at fast_cold, because the kick ran
before vcc could run the core. A diode in the kick supply holds it off, and the overshoot is now at most
1.55 times for about 100 ns.

## Bias mismatch and loop margin
With small amplifier loads and single HBT instances, ntrim varied with σ of 8.8 % over 20 mismatch seeds at
typical. The kit gives each HBT instance its own area mismatch whatever its Nx, so the core now uses 8 + 8
separate devices and larger amplifier loads (σ of 4.8 %). The larger devices cut the core loop's phase margin to
20 to 37 degrees, and added compensation brought it to 62 to 73 degrees at the four corners (bias development
loop bench). Long, narrow amplifier loads also pushed the core's input pair out of saturation at slow_hot, and
W/L = 2 loads fixed that.

## The trim barely moves the band
make regen-sweep at typical shows the least input at code 8 falling to 225 mVpp at 75 to 79 GHz, with the band at
300 mVpp spanning 68.8 to 86.3 GHz (±11.3 %, against about ±4.5 % planned) and the curves of codes 0 and 15 only
2.5 GHz apart (3.2 % in all, against ±10 %). An .ac of the tuned port with the loop opened at the feedback
capacitors puts its resonance at 38.0 GHz with a loaded Q near 7, and moves it by only +1.8 % and -0.9 % between
codes 0 and 15. The trim pair's diffusion capacitance is worth about 8 fF per mA, and the base resistance of every
HBT on the port loads the tank, so a wider reach costs tens of milliamperes or the loop gain. Doubling the trim
pair (Nx=10, 12 mA) widened the reach only to +2.9 % and -1.9 % and pulled the resonance to 34 GHz, so it was not
kept. The sweep in doc/regen_sweep.md was run before the dividers' latch HBTs got their fixed self-heating rise
(see below), which touches regen only through div2_fast's clock load. The trim element needed another form. After its own review (D9 to D12) the trim pair was replaced by a switched
varactor bank on the tuned port, which moves the tank's resonance by ±14.8 % from code 0 to code 15 at typical
(regen sweep, loop measurement, schematic).

## Regen loses the band at slow_hot
At slow_hot, code 8 does not divide 79 GHz at 400 mVpp at all (make regen-sweep, band centre search), while at
fast_cold the band at 400 mVpp reaches beyond 55 and 110 GHz. The loop gain at 39.5 GHz follows the HBTs' transit
time and the flat nbias tails, so it swings far more over the corners than the trim can take up. The divide and
band benches fail at slow_hot for the same reason. regen's gain stages now take ngain, which rises about as T², and at slow_hot the macro divides 79 GHz down to
180 mVpp (bench sensitivity, schematic, code 8).

## Operating point lost to NaN at -40 °C
At fast_cold, and in some mismatch samples at typical, ngspice found no operating point for the macro. Its log
shows "The temperature limiting function received NaN" in the first iterations. The kit's HBT self-heating node
turns to NaN for a device near zero current, such as the off side of an ECL latch at -40 °C, and the bias core's
two amplifier loops then keep Newton's method from recovering. Neither rshunt nor larger gmin or iteration limits
fixed every case. Two aids now stand in the design and the benches. The latch HBTs of div2_fast and div2 run with
self-heating off and a fixed 5 K rise (their average dissipation times the kit's thermal resistance). The benches
give ngspice a per-corner hint for the bias core's nodes (benches/include/bias_hint.spice), taken from the cell's
nominal operating point.

## Sensitivity judged high by the envelope floor
The first envelope rule asked for a late tank swing of 5 mV or more. Near threshold the envelope grows from the
1 mV kick for nanoseconds, so a run at 300 mVpp that grew from 0.21 to 0.28 mV in 0.75 ns was called a failure
(make regen-sweep at typical, code 8, 79 GHz). A run now also counts as dividing when its envelope grows by 10 %
between the two windows, in tools/judge.py, the sweep and the sensitivity deck alike.

## Sensitivity count run too short
At the bisection's result of 219 mVpp the tank had grown only to 5 mV after 4 ns, and the output count gave a
ratio of 9.8, so no least input was printed (bench sensitivity at typical). The count run now starts with an extra
sine that lifts the input to 400 mVpp and dies away with a 0.5 ns time constant, and it lasts 6 ns. A B source with
a time switch was tried first. With it the operating point at fast_cold failed where a plain sine source passed,
so the extra drive is a second plain sine source in series.

## Swing and duty taken from free-running dividers
At slow_hot regen does not divide, but the static dividers run free and the first judge still printed their
swing and duty cycle, so those rows read as met (bench divide). tools/judge.py now gives no swing and no duty
cycle for a run whose envelope does not hold, and those rows stand in signoff/pending for slow_hot.

## Kit varactor stops the transient at some temperatures
The first varactor bank used sg13_hv_svaricap. Its model carries a well-to-substrate diode with vj = 0.1 V, and at
several temperatures ngspice stops the transient at its first time point ("Timestep too small; initial timepoint:
trouble with dsubw"). A lone Nx=4 device failed at 55 to 65 °C with the well at 0.05 V and at 125 °C with the well at
1.5 V or vcc (development deck, typical and slow cards), and a lone diode with that model card fails the same way.
No solver option cured it (reltol, abstol, gmin, chgtol, itl4, trap). Every locked row must run at slow_hot on the
kit's own models, so the bank now uses inversion-mode sg13_hv_nmos pairs, gates on the tank and source and drain on
the tune line. A unit of eleven single-finger 1 µm / 0.45 µm devices a side gives 9.3 and 18.3 fF differential at
typical (svaricap Nx=2: 8.8 and 17.7 fF) with the same control polarity, and it ran every transient from -40 to
125 °C in 5 °C steps at typical and slow (varactor development bench).

## RF card of the varactor unit
The kit's rfmode=1 card gives the varactor an on-state Q of 10 to 13.5 at 39.5 GHz, the plain card about 27, because
only the RF card models the channel's loss at that frequency. On the plain card the tank's loaded Q ran from 10.1 at
code 0 to 6.5 at code 15, and the peak loop gain spread ±16 % across the codes (regen sweep, loop measurement,
typical), against ±1.2 % on the RF card. The schematic therefore uses the RF card. With rfmode=1 and the tune lines
tied straight to ideal sources, 10 of 166 bank transients stopped at the first time point at code 15 (varactor
development bench), while with the bias cell's resistive well drivers every run passed. The extracted netlist keeps
rfmode=1 on the drawn varactors (build/extracted/regen.spice from signoff extract), so the drawn bank is simulated on
the RF card too.

## Divider latches without the simulator aids
With selft=0 and dtemp=5 removed from the latch HBTs, a plain .op of div2_fast alone at fast_cold printed "The
temperature limiting function received NaN", and gmin stepping failed. The block bench (benches/div2_fast.sp) now
starts from uic with a 150 ps supply ramp. An .ic on the bias line did not hold under uic (it sagged 90 mV with 5 pF
and recovered over nanoseconds), so a replica unit sink holds the line through a bench switch until 300 ps, and a
0.5 mA pulse into the master outputs after the ramp sets the latches one way. In the whole macro the bias cell's
own operating-point hint is enough: the divide bench found its operating point at typical, at fast_cold, at
3.465 V and in all ten mismatch samples with the kit's own HBT parameters.

## div2_fast load resistors below the kit's minimum length
The schematic's rppd loads had l = 0.46 µm, under the kit's 0.5 µm minimum, so the PCell drew 0.5 µm and LVS
reported the size difference. The loads are now w = 2.1 µm, l = 0.5 µm (94.9 ohm against 94.5 ohm before).

## Layout traps met on div2_fast and regen
The first div2_fast layout had four pSD.b spacing errors between the row-end substrate ties and the HBTs, mended by
moving the ties 1 µm out. The nmosHV PCell leaves its gate fingers unconnected, so the scripts add a poly strap.
KLayout's LVS deck did not read port labels on Metal3 pin purpose 30/2, and they now sit on 30/25 with the pin box
kept on 30/2. For MIM plates of 15 µm and wider the cmim cell insets its TopMetal1, so the top-plate tab runs 1 µm
into the plate. LVS refuses a schematic that still holds cparasitic wire loads, so a block loses them once drawn.

## Bias well drivers and ngain start-up
The first well driver for tune0 settled in 168 to 188 ns, because of its 416 kohm load and that resistor's own
capacitance. The loads are now 102 kohm (groups 0 to 2) and 51 kohm (group 3), and every group settles within
112 ns at every corner (bias development bench). The first ngain had ratios of 0.59 and 1.59 at -40 and 125 °C
against 0.6 and 1.7, and 37 PTAT units with a 13:11 PTAT-to-CTAT surplus now give 0.61 and 1.70. At power-up ngain
rose to 4.3 times its final value at fast_cold, because the CTAT loop started after the PTAT core and the surplus
ran on PTAT alone. The CTAT loop now has its own start-up kick, and two switches hold the surplus off until both
loops run, then let it in over about 0.3 µs. The remaining overshoot is 1.58 times for 0.12 µs (bench startup).

## Macro operating point lost again at fast_cold
With ngain retuned to 0.65 and 2.2 times its 27 °C current at -40 and 125 °C, the macro found no operating point at
fast_cold. ngspice printed "The temperature limiting function received NaN", and dynamic gmin, true gmin and source
stepping all failed (bench divide). The old ngain cell passed in the same deck, so the higher cold tail current moved
Newton's path onto a near-zero-current HBT. A 10 Gohm shunt from every node to ground (rshunt in the benches'
simulator options, 100 pA at 1 V) lets the operating point converge, and the divide bench then divided at fast_cold.
A gmin of 1e-10 worked as well. The shunt is a bench option and is not part of any netlist.

## Coupling capacitors made the loop gain follow the code
With the loop closed through the feedback MIMs onto the tank, the loop gain at each code's resonance rose 49 % from
code 0 to code 15, because the MIMs' share of the tank capacitance changes with the bank (regen development bench,
.ac, typical). Those MIMs were also below the kit's 7 µm minimum. The feedback now reaches the tank as a current from
a loop pair whose collectors sit on tank_p and tank_n, fed from the followers through a 170 ohm level shift, and the
peak loop gain holds within -1.7 and +0.7 % across the 16 codes at typical (regen sweep, loop measurement).

## slow_cold short of loop gain
With the loop pair at Nx=3 and a 4-unit tail, and the first ngain law (0.61 at -40 °C), slow_cold failed its least
input (above 250 mVpp) and band_76, and the peak loop gain there was 1.97 against 3.81 at typical (regen loop
measurement and benches sensitivity and band, schematic). The loop pair is now Nx=4 on an 8-unit tail and ngain gives
0.66 at -40 °C. The least input at slow_cold is 133 mVpp. The larger pair's collector capacitance lowered the
resonance by 0.8 %, and the spiral's inner diameter went from 32.5 to 32.8 µm to make up for it.

## Bank wiring loads the drawn tank
The drawn regen's extraction puts about 90 fF on each tank node from its wiring, 47 to 49 fF of it to the tune lines,
mostly where each row's gate bar runs beside its source and drain comb, and 36 fF to vss. The schematic had budgeted
5 fF. With the smaller loop pair and the first ngain law, the extracted regen held its tank near 1 mVpp at slow_hot
(bench regen). The extracted devices carry pre_layout=0, which takes the kit's estimated overlap and fringe
capacitance out of the varactor model (lov and cfrw in the kit's MOS parameters) because the extraction supplies it,
and that estimate is larger than what Magic finds: on the extracted netlist every code resonated 6 to 7 % higher than
on the schematic (regen sweep, loop measurement: code 0 at 37.3 against 35.0 GHz, code 8 at 43.6 against 40.1 GHz at
typical). See the next two notes for what that did and how it was met.

## Extracted regen too slow at the cold corners
The extracted regen holds 428 MOS fingers, 330 of them single-finger varactors, against 21 MOS instances in the
schematic. Its block bench ran past 20 minutes at slow_cold and fast_cold and was stopped there, while typical
and slow_hot finished (signoff/regen.toml, clean-clone run), and 0.1 ns of the slow_cold run took 49 s against
2.3 s for the schematic. Every finger of a group shares its four nets and its parameters with the others, so
tools/merge_parallel.py writes each such set as one instance with m set to their count, and the drawn blocks are
simulated from that merged netlist (the extracted key of each drawn cell). The merge changes no net and no wiring
capacitance: at typical the merged netlist gave a tank of 231.61 mVpp against 231.61 mVpp unmerged, and its 4 ns
run took 27 s, where 0.1 ns of the unmerged run took 24 s (regen bench, 428 fingers written as 42 instances).
The merge keys drain and source in either order but keeps each finger's own drain and source areas, so a finger
written the other way round merges only where its areas equal its like ones'; one with unequal areas would carry
them on the wrong side. A merge that swapped such a finger's areas (31 instances in regen, 8 in div2_fast) gave the
same regen bench figures (176.47 against 176.49 mVpp at slow_cold), but in the macro ngspice then found no operating
point at fast_cold and in mismatch sample 10 ("Transient op failed, timestep too small"; .ci/run on a clean clone),
though the circuit was the same. It was reverted. The macro's operating point at fast_cold depends on the order and
grouping of the instances, which is the same fragility as the note on the operating point at fast_cold above.

## Extracted regen did not divide at slow_cold
Once the merged netlist let the cold corners finish, the extracted regen did not divide at slow_cold: its tank held
1.8 mVpp at 79 GHz and also at 64, 70 and 74 GHz, where the schematic held 235 mVpp (regen bench, spiral inner
diameter 32.8 um). The loop measurement showed why: code 8 resonated at 44.0 GHz with a peak loop gain of 2.1 and a
loop gain at 39.5 GHz of 1.45, against 40.4 GHz, 3.06 and 2.95 on the schematic (regen sweep, loop measurement, slow_cold). The spiral's inner
diameter went from 32.8 to 38 um, 18 % more inductance by its model. Code 8 now resonates at 39.7 to 40.4 GHz at
all four corners of the extracted regen, and the extracted regen divides at all four (tank 177 mVpp at slow_cold,
439 mVpp at fast_cold; signoff/regen.toml, regen bench). The schematic alone now resonates lower than the drawn block,
and its figures are no longer the ones to centre on.

## Sensitivity bench stopped on a small regen state
With the extracted regen the sensitivity bench gave no figure at slow_cold: its bisection ended at 171.9 mVpp,
where the envelope grew from 3.9 to 5.5 mV within the 2.5 ns run, but in the 6 ns confirming run the tank settled at
33 mVpp and the output counted a ratio of 14.76 (signoff/hatrex.toml, first run with the extracted regen). At 200,
225 and 250 mVpp the macro divided by 16 with tanks of 77, 98 and 113 mVpp (development runs of the same deck). The
envelope rule cannot tell a growing envelope that will settle too small to clock div2_fast from one that will
divide. The bench now counts the confirming run itself and, while four output periods do not each hold 16 input
periods, raises the input by one bisection step (7.8 mVpp) and runs again, up to four times; the post script
judges the last run as before. At slow_cold it then gave 179.7 mVpp after one step, with a 49 mVpp tank
(signoff sim, bench sensitivity).

## Stability bench lost its cut on the extracted regen
The first sign-off run with the extracted regen gave no TIA, bias or no-input figure at any corner: tools/stability.py
cut the TIA loop at the resistors named xrfp and xrfn, and the extracted netlist keeps no resistor names
(signoff/hatrex.toml, bench stability). The cut now finds each feedback resistor as the one rppd in regen between a
TIA output and its base, in either order, and the regen sweep's cut at the RF pair matches device names without
regard to case, since the extraction writes Xq1 for xq1. The TIA loop then gave 180 deg at every corner again.

## LO fault could not be built on the drawn regen
With regen extracted in the macro, the planted LO fault as a schematic patch no longer reached the simulated netlist,
and as a layout-only patch its build failed, because signoff extract stops where layout and schematic disagree, and
signoff counts a failed build as no catch (signoff/hatrex.toml, faults). The patch now puts the capacitor on the
wrong quad base in schematic and layout alike, as a designer's slip carried into the drawing would be; LVS matches,
and function_typical catches it on the extracted netlist. A div2 fault (slave latch clocked like the master), caught
by function_typical, stands for the circuit slip in a block that stays a schematic.

## Loop gain falls with the code on the drawn regen
On the extracted regen the peak loop gain falls from 6.21 at code 0 to 5.52 at code 8 and 4.31 at code 15 at
typical, and from 3.19 to 2.68 and 1.94 at slow_cold (regen sweep, loop measurement, spiral inner diameter 38 um),
where the schematic held it within ±1.2 % at typical. The tank's peak impedance, Q times omega L, stays near
117 ohm differential over the codes (Q of 6.76 at 34.3 GHz, 4.74 at 48.6 GHz, 80 pH by the spiral's model), so the
fall must come from the gain chain (RF pair, quad, TIA, followers), whose drawn nodes
carry 14 to 23 fF of wiring each and lose gain as the resonance rises from 34 to 49 GHz. A per-code step of the
loop pair's tail was tried on the extracted netlist: 22 % more tail at code 8 raised its peak loop gain by only
8.7 % (5.52 to 6.00) and 41 % more at code 15 by 14 % (4.31 to 4.92), so a flat loop gain that way would need more
than twice the loop pair's current at code 15. It was not adopted. The spread stays open (signoff/pending,
loop_gain_across_codes); less wiring on the gain chain's nodes is the lever left.

## Offsets unbalance the loop pair
Over the ten mismatch samples at typical the loop measurement gave a peak loop gain at code 0 of 1.57 to 6.20
(nominal 6.21), though the resonance moved only 34.26 to 34.53 GHz (make regen-sweep, loop, extracted regen). In
sample 4, the lowest, the operating point with the quad held switched puts 119 mV between the TIA outputs and 123 mV
between the loop pair's bases, against 18 and 24 mV in sample 7, so the loop pair's 4 mA sits almost wholly on one
side and its gm collapses (development .op of the sweep's own deck). The path from the Gilbert loads through the TIA,
the followers and the level shift to the loop pair is DC-coupled, and the measurement's held quad also passes the RF
pair's offset as DC, which a switching quad chops to the LO frequency, so the figure overstates what the divider
sees in operation. The locked mismatch rows run at 400 mVpp and pass in every sample. The least input over mismatch
is not a locked row; bench sensitivity over the same ten samples at typical (signoff sim, extracted regen) gave 62.5
to 171.9 mVpp, mean 124 mVpp, against 101.6 mVpp without mismatch, and sample 4 gave 109.4 mVpp, so in operation
the offsets cost up to 70 % more input but far less than the held-quad measurement suggests. At slow_hot, 227 mVpp
without mismatch, such a sample would need about 385 mVpp against the 250 mVpp limit. A loop pair that tolerates
its input offset (emitter degeneration, or a DC-blocked loop) is the fix to weigh; it stays open (signoff/pending,
loop_pair_offset).

## Band at 300 mVpp far wider than the trim's reach
The first regen sweep of the varactor-trimmed regen at typical (make regen-sweep, edges at typical only, schematic)
puts code 8's band at 300 mVpp from 60.4 to 96.9 GHz (±23 %), and its least input at 79 GHz at 84 mVpp. The tank's
resonance moves ±14.8 % over the codes, so every code divides 79 GHz at 300 mVpp, the passing run is not bounded on
either side, and the search will return the middle code. The band centre of code 8 at 400 mVpp is 78.7 GHz at
typical, within 1.5 GHz of 79 GHz, which is the second leg the plan allows for. The loop gain that the slow corners
need (least input 133 and 180 mVpp at slow_cold and slow_hot) makes typical and fast_cold far more sensitive than the
selectivity budget wants. This is open for the trim search. The sweep's band edges at the other corners and at -40
and 125 °C were not run in that pass, because the edges at one corner take about 70 CPU minutes.

On the drawn regen (make regen-sweep with regen and div2_fast extracted, spiral inner diameter 38 um, all four
corners and typical at -40 and 125 °C; doc/regen_sweep.md) code 8's band at 300 mVpp is ±21 % at typical
(61.3 to 94.0 GHz), ±34 % at fast_cold, and ±9.4 and ±10.2 % at slow_cold and slow_hot. At 400 mVpp its lower edge
lies below the sweep's 50 GHz at typical, fast_cold and slow_hot, so the centre at 400 mVpp is measured only at
slow_cold (79.8 GHz). Code 15 divides no probe frequency at 300 mVpp at either slow corner, which the sweep of that
run still counted as a failed point (those two runs exited 1, make stopped before the temperature runs, and those
then ran alone with the Makefile's command line); a code with no band is now a result of the sweep. The least
input at 79 GHz by the sweep's envelope rule is 103, 159, 234 and 47 mVpp at the four corners, and 84 and 103 mVpp
at -40 and 125 °C at typical, one bisection step (19 mVpp) apart, so D9's ±10 % over temperature is met to the
sweep's resolution at typical and not measured at the other process corners. The reach is ±15.6 to ±18.5 % and
monotonic at every corner, and the least loaded Q is 3.7 to 5.4 against the plan's 6. The selectivity is still far
looser than the budget wants at typical and fast_cold, so every code divides 79 GHz there; that is open for the trim
search (signoff/pending, trim rows).

## Envelope rule counts the LO feedthrough as division below about 55 GHz
The regen sweep put the lower band edge of code 8 at 400 mVpp below 50 GHz at typical, and the model put it at
58.0 GHz. Two closed-loop macro runs at 52 and 56 GHz (typical, code 8, 400 mVpp, 2.5 ns) show no f/2 tone in the
tank at all, and an f tone of 2.4 and 1.9 mV. That is the LO leaking through the quad's unbalanced capacitances, and
its peak-to-peak sits at the rule's 5 mV floor, so the rule saw a held envelope. Every locked row confirms division
with the ÷16 count, so none of them was affected, but the sweep's lower edges at 400 mVpp in doc/regen_sweep.md
are feedthrough, not band. The agree bench judges the closed-loop runs by the tank's f/2 tone instead, with the same
hold and growth ratios.

## Trim search picks a code that leans low
The first trim bench run on the drawn regen (spiral inner diameter 38 um) put the picked code's band centre at
400 mVpp 1.83, 2.56, 5.94 and 0.05 GHz from 79 GHz at typical, slow_cold, slow_hot and fast_cold. The model agrees
with the transistor band edges of the regen sweep at 300 mVpp within 0.5 GHz at typical and slow_cold, so the
numbers are the design's.

At typical and fast_cold every code divides 79 GHz at 300 mVpp, the search returns code 8, and the error is the
untrimmed offset of code 8. A spiral of 37 um puts those two corners at -0.61 and +1.16 GHz (model).

At the slow corners the run is bounded, but its middle code sits low. The bank's capacitance steps are equal, so
the resonance steps grow with the code (f varies as (C0 - n dC)^-1/2). The run holds the codes whose centres lie
within the band's half-width W of 79 GHz, and the middle code of that run lands about 3W²/f below 79 GHz, 2.1 GHz
for slow_cold's W of 7.5 GHz at 300 mVpp. The spiral change moves slow_cold to -1.31 GHz by where the run's ends
fall. At slow_hot the band also skews low, because the quad's conversion gain at 400 mVpp falls from 0.44 at
50 GHz to 0.24 at 110 GHz: the input followers lose LO amplitude at 125 C with the slow HBT (0.74 of the input at
50 GHz, 0.47 at 110 GHz) and the quad switches in units of kT/q. The cure at the cause is a narrower band at
300 mVpp at the slow corners, which needs a loop gain that spreads less over process, and a flatter LO drive.

## Model stalled in its settling wait
The model waited out the settling time with a delay of the time left, in a 1 fs time precision. With a settling
time of 92.8474 ns the time left after the wait came out as 1e-11 ps, the delay rounded to zero, and the model
looped at one instant for ever (the trim bench's vvp ran until it was stopped). The model now treats anything under
1 fs as settled.

## Model reader shared its counter
The parameter reader counted the loop lines and the gain lines with one index, so a file whose gain lines came
before or between the loop lines was refused or read with a wrong frequency grid. The logic bench's hand-written
parameter files found it. Each kind of line now has its own counter.

## Faster input followers did not centre slow_hot
To flatten the quad's conversion gain at slow_hot, the input followers were tried at 8 mA (Nx=4, sixteen unit
sinks, 150 ohm isolation, 44 ohm termination legs). K at 400 mVpp at slow_hot rose from 0.44, 0.34 and 0.24 to 0.47,
0.41 and 0.31 at 50, 79 and 110 GHz, and the model's least input at 79 GHz at the picked code fell from 222 to
186 mVpp. But the wider band let codes 0 to 12 pass at 300 mVpp, the run touched code 0, and the picked code 6 had
its band centre at 400 mVpp 6.35 GHz low (trim bench, make trim). The settling bench then lost its operating point
at fast_cold (NaN from the input followers, transient solution failed), so the change was taken back and the
followers stay at 4 mA. The attempts on the slow_hot trim centre so far: the spiral at 37 um (5.6 GHz low) and
these followers (6.35 GHz low).

## CI timed out on the sensitivity bench at slow_cold
The clean-clone CI of commit 8c501b8 stopped the sensitivity bench at slow_cold after its 40 minutes, seven
bisection steps in, where it had taken 17 minutes before. Two causes. The trim and agree benches ran two or three
ngspice processes each besides their one signoff slot, so about 20 simulations shared the 8 cores. And the settling
deck took 15 minutes at slow_cold, slow_hot and fast_cold against 40 s at typical: the bank's charge-controlled
varactors held the step at 1.2 ps from 1 ns to about 50 ns after the code step, 159,000 steps in 0.4 us. The trim
and agree benches now run one ngspice at a time (tools/regen_sweep.py RUNS; SWEEP_WORKERS raises it for a run by hand),
and the settling deck runs at chgtol 1e-12 C, which lets it step at its 0.2 ns cap: 35 s at each of the four
corners alone, with settle_ns 92.85, 103.2, 107.2 and 80.70 ns against 92.84, 103.2, 107.2 and 80.7 ns before
(the trim bench's settling decks of that CI run, rerun by hand at each chgtol). make trim stopped after its first
step, because signoff sim exits non-zero while a trim row is missed; it now goes on, and trim_codes.py still
fails unless each run printed one code. Putting the longest benches first in signoff/hatrex.toml did not start
them earlier in the next CI run (the trim and agree runs started 18 minutes in, against 11), so it was taken back.

## What would centre slow_hot (model study)
To find which lever moves the slow_hot trim centre, the slow_hot parameter file of the clean-clone CI run of commit
8c501b8 was edited and searched again in the model with the trim bench's search (a study run, not part of CI). Unedited: code
6, 5.90 GHz low. K made flat in frequency at each amplitude (its 79 GHz value): code 6, 3.13 GHz low. The loop
gain of every code scaled to code 8's peak, as the plan's ±5 % budget asks: code 7, 4.09 GHz low. Both together:
code 7, 1.51 GHz low, still over the 1.5 GHz limit. The loop gain lowered by 15 % at every code: code 6, 4.32 GHz
low, with the least input at 79 GHz up from 229 to 271 mVpp. So a flatter LO drive and an even loop gain together
come near the limit but not within it; the rest is the band's width at 300 mVpp (11 to 18 GHz over the passing codes 3 to 10 at slow_hot) against
the bank's steps, which grow with the code because the resonance goes as the inverse square root of the
capacitance. The cure at the cause is a tank of higher loaded Q (3.7 at slow_hot against the plan's 6), which
narrows the band at 300 mVpp without raising the least input.

## CI past its limit on a slower machine
A clean clone of commit a824d4d, run by .ci/run on an 8-core machine about twice as slow as the one that made the
run times, did not land: the sensitivity bench's slow_cold and fast_cold runs were still in their 6 ns counted runs
when the bench's 40 minutes ran out, and the whole run took 98.7 minutes. The runs were slow for three reasons.
At -40 °C the charge-controlled varactors held the transient's step near 0.1 ps, because reltol=1e-4 had cut the
charge floor of the truncation-error test tenfold below ngspice's defaults. Every macro transient stepped at
0.25 ps, 50 points per 79 GHz period. And at fast_cold each operating point took 5,313 Newton iterations (5 s),
once for each of the trim bench's 57 .op and .ac runs. The options now hold chgtol=1e-13, which puts back the
default floor, and the divide, band, sensitivity and stability decks step at up to 0.5 ps. A 4 ns divide run at
slow_cold went from 161 s to 36 s and at typical from 53 s to 32 s (each run alone). The tank then reads 1.4 %
higher than in a 0.125 ps run at slow_cold (184.1 against 181.6 mVpp) and 1.6 % higher at typical (349.0 against
343.5 mVpp), inside the sensitivity bench's 7.8 mVpp step. The same step was first taken in the trim bench's
conversion runs too, where K at 110 GHz then read 5 % low at slow_hot (0.226 against 0.238 at 0.125 ps, 400 mVpp),
and in the agree bench, whose upper edge moved by 0.5 GHz. Both keep 0.25 ps steps (K 1 % low there). The trim
bench finds the operating point once a run and, where that took over 1,000 iterations, starts its later decks from
it as .nodeset lines: the 32 .ac runs of H at fast_cold took 16 s against 2.9 minutes. Nodesets everywhere made
slow_hot slower, because ngspice loads each nodeset on every iteration and there they did not cut the 677
iterations. The agree bench now starts its bisection within 1.2 GHz of the model's edges and characterises K at
400 mVpp only, which the model's band at 400 mVpp reads exactly as it reads the full grid (59.57 to 97.03 GHz both
ways in a CI run). doc/run_times.md has each bench before and after.

## Lower middle code of an even run left the slow corners low
The search took the lower middle code of an even run that touched neither end of the code range. The bank's
frequency steps grow with the code, so a run's middle already sits low, and the lower tie code added half a step.
At slow_hot the run of codes 3 to 10 gave code 6, 5.89 GHz below 79 GHz. Over tank shifts of up to one bank step
either way the worst errors were 2.69 GHz at slow_cold and 6.74 GHz at slow_hot (make middle-rule on make trim's
parameter files, model). The search now takes the upper middle code of an even run unless the run touches code 0
alone. The worst errors over the shifts fall to 2.24 and 5.86 GHz, and slow_hot picks code 7, 4.41 GHz low (make
trim). The code nearest the run's middle in frequency tied at 5.86 GHz and would need a 16-entry table in the
logic, so it was not taken. What remains comes from K's slope and the loop gain's fall across the codes at
slow_hot, and from the unbounded runs at typical and fast_cold.

## Loop gain follows the HBTs' speed
With one device family moved at a time at 27 °C (make regen-families, extracted regen), the peak loop gain at code
8 was 3.37 with only the HBTs at wcs and 8.30 with only the HBTs at bcs, against 5.31 at tt (-36.5 and +56.4 %,
against the plan's ±15 %). The resistor, capacitor and MOS corners each moved it by 5.9 % or less and the resonance
by 1.1 % or less.

Most of that spread is not the HBTs' transit time but their own emitter and base resistance. Driven from a voltage
source at 5 GHz, an npn13G2 of Nx=2 at 1.25 mA gives a transconductance of only 0.51 of I/Vt at tt, 0.47 at hbt wcs
and 0.57 at hbt bcs (Nx=4 at 2.5 mA: 0.51, 0.47 and 0.56), because the kit's HBT corners move the emitter resistance
by ±27 % and the base resistance by ±12 %. A probe of each stage of the cut loop at 40 GHz and code 8 (schematic,
27 °C) found every gm stage following it: the RF pair and quad into the Gilbert loads by -8 and +7 %, the TIA by
-14 and +17 % and the loop pair into the tank by -8 and +9 % between hbt wcs and bcs. The gain chain was
redesigned so that its gains follow resistors where the current budget allows it:

| Stage | Before | Now |
|---|---|---|
| RF pair | Nx=4, 2.5 mA tail from ngain | Nx=4, split tail of 2 mA a side from nbias, 40 ohm between the emitters |
| Quad | Nx=4 | Nx=4 (Nx=2 lowered K at 125 °C for its higher base resistance) |
| Gilbert loads | 130 ohm | 250 ohm |
| TIA | Nx=2, 2.5 mA from ngain, 150 ohm loads, 600 ohm feedback | Nx=4, 5 mA from ngain, 110 ohm loads, 450 ohm feedback |
| Loop followers | Nx=2, 2 mA, 170 ohm and 0.1 pF level shift | Nx=4, 3 mA, 113 ohm and 0.2 pF level shift |
| Loop pair | Nx=4, 4 mA tail from ngain | Nx=4, split tail of 5 mA a side from ngain, 40 ohm between the emitters |
| Input followers (inbuf) | Nx=3, 4 mA | Nx=6, 11 mA |

The supply current at typical rose from 62 to 87 mA. On the extracted regen the HBT corners now move the peak loop
gain at code 8 by -26.5 and +33.4 % (make regen-families at commit 91ad6d1, doc/regen_families.md), and its fall
from code 0 to code 15 at tt is 1.16 times against 1.46. The ±15 % is still missed. The TIA is the largest part
left: its open-loop gain follows the HBTs' emitter resistance and, at a loop gain of 3 to 4, its transimpedance
follows that gain. A degenerated TIA input pair held its own gain to ±5 % but left the chain at -15 and +16 %, and
every halving of a stage's sensitivity by degeneration cost about half its gain, which slow_hot can't spare. A bias
that holds a replica pair's transconductance against the HBT corner is the cure left at the cause. It is not built
(signoff/pending, gain_chain_bandwidth).

A feedback resistor of rsil (about +3,100 ppm/K, against rppd's near-flat one) was tried on the schematic to give
the loop gain a positive temperature coefficient: the peak loop gain at code 8 moved by +4.6 % at slow_hot, -7 % at
slow_cold and -15 % at fast_cold (loop measurement, schematic, development run). That narrows the corner spread but
does not give slow_hot the margin that its mismatch samples need, so it was not drawn.

Two trials were taken back. The RF pair on ngain (2 mA a side, 180 ohm loads, 30 ohm between the emitters) raised
the peak loop gain at slow_hot by 30 % on the schematic, but twice the quad's current at 125 °C cost K at 110 GHz:
on the extracted core K's slope at slow_hot rose from 1.47 to 1.80, G at slow_hot fell from 1.20 to 1.16 and the
trim centre at slow_hot moved to 1.66 GHz (make trim). With a 30 ohm RF pair, 600 ohm feedback and 100 ohm TIA
loads instead, G at slow_hot rose to 1.29 and three of the five mismatch samples divided at 250 mVpp, but the
searched centres became 0.51, 2.54, 1.55 and 0.70 GHz from 79 GHz (make trim), so that trial was not kept either.

## Schematic sinks carried square-metre junctions
The regen schematic wrote its sinks' drain and source areas with a u suffix (ad=12u), which SPICE reads as square
metres, so every sink modelled a junction of millimetres and loaded its node. The split-tail pairs showed it first:
the level shift's gain read 0.37 at 5 GHz against 0.68 without the areas. The regen sinks now leave the areas to
the model, and the extracted netlist carries the drawn ones.

## Extracted tank sat 3.5 % high
With the new gain chain the searched centres were 0.43, 1.07, 0.01 and 3.32 GHz from 79 GHz and the untrimmed centre
of code 8 was 82.0 GHz at typical (make trim, spiral at 37 um). The extracted netlist writes the varactors with
pre_layout=0, which drops the model's own fringe and overlap capacitance, so the drawn tank runs higher than the
schematic one. The spiral's inner diameter went from 37 to 39 um (about 6 % more inductance), which put code 8's
untrimmed centre at 79.6 GHz at typical.

## Headroom and layout slips of the redesign
With a 130 ohm TIA load on a 5 mA ngain tail, the loop followers reached 1.508 V collector-emitter at slow_hot
(divide bench, schematic), because the TIA's drop at 125 °C (0.65 V) adds to the followers' Vbe. The loads went
to 110 ohm, which brought the largest Vce at slow_hot to 1.449 V (1.473 V at 3.465 V) on the extracted core, before
the loop followers moved to vfol (below). In the layout, the loop
pair's 40 ohm degeneration resistor at 8 um width left its contact heads too close in the sideways placement
between the emitters (ContBar and Metal1 spacing errors, and LVS lost the resistor), so it stays at 6 um. With the
quad back at Nx=4, row 1 grew and the LO coupler's lower-plate drop crossed out_p on Metal4; the script stopped
with its crossing message and the drop moved 1.5 um inward.

## Trim bench's nodesets sent fast_cold's loop deck to NaN
With the new gain chain, ngspice found fast_cold's operating point in 1,125 iterations, just past the bench's 1,000,
so the trim bench wrote its .nodeset lines into the later decks. The loop deck then ran 98 s for one code and
returned NaN (13 minutes for the 16 codes before it was stopped), where without the nodesets it takes 3 s. The hint
now starts past 2,000 iterations.

## Mismatch at slow_hot is a loop-gain margin now
With the loop pair degenerated, two of the five mismatch samples divide at 250 mVpp at slow_hot, against none
before (clean-clone CI run of commit 5cb868f, samples 1 and 4, tanks of 247 and 227 mVpp). An .op of each sample's
deck puts 76 and 50 mV of DC offset on the loop pair's bases in the passing samples and 22, 54 and 44 mV in the
failing ones, so the offset no longer decides which sample divides. The failing samples simply lack loop gain: at
slow_hot G is 1.20 at 300 mVpp and the least input 242.2 mVpp without mismatch. A trial that raised G at slow_hot
to 1.29 (30 ohm RF pair, 600 ohm feedback) divided in three of the five samples and was not kept, because it
moved the trim centre at slow_cold to 2.54 GHz (see above). The waveforms
of that run read the same way: in sample 1 the tank takes about 2 ns to build to 250 mVpp and the output then
divides cleanly, while in samples 2 and 5 the tank never starts and the output is the ECL chain running free
(near f/8.6 in sample 2, and by chance near f/16 in sample 5, which only the envelope rule rejects). The row stays
open (signoff/pending, least_input_mismatch).

A later run (signoff sim of the divide bench at commit ada28c5, slow_hot and 250 mVpp, five mismatch samples, extracted regen and
div2_fast) tried codes 6, 7 and 8 there. Each sample's tank at the end of the 4 ns run was 230, 1.5, 3.3, 202 and 5.4
mVpp at code 6, 247, 1.6, 3.7, 227 and 11.6 mVpp at code 7, and 209, 1.7, 2.8, 173 and 2.3 mVpp at code 8. The
failing samples start at none of the three codes, and code 7 gives every sample its largest tank, so mismatch does
not move the tank off the searched code, and a code searched per die would not recover them. An .op of each
sample's deck reads ngain at 1.711, 1.710, 1.780, 1.789 and 1.806 V in samples 1 to 5, so the bias line's level
does not separate the passing samples from the failing ones either (the gate voltage only; no sink current was
measured).

## DC-blocked loop pair widened every band
The loop pair was DC-blocked in a trial: 0.22 pF MIMs from the loop followers into its bases, which sat at the
centre tap's level through 2 kohm rppd, with the level shift removed. Its input offset fell from 50 to 107 mV to
under 3 mV at slow_hot, but extracted sample 1 at 250 mVpp still counted a ratio of 4.0: regen divided (266 mVpp
tank) while its output carried a 58 mV offset, 45 mV of it from the output pair's mismatch times its DC gain of 6.7,
and the first div2 stalled. With the output pair's tail also split around 330 ohm and 0.22 pF (DC gain about 0.56),
all five samples divided at slow_hot and 250 mVpp on the extracted core, and the least input at slow_hot fell to
187.5 mVpp. But the loop gain rose 26 to 43 % (G at 79 GHz, 300 mVpp, code 8 of 3.25, 1.73, 1.56 and 5.69 at
typical, slow_cold, slow_hot and fast_cold), the run of passing codes lost its bounds at every corner, and the trim
search's centre error became 3.43, 2.78, 10.84 and 0.02 GHz against 0.61, 1.31, 4.41 and 1.16 GHz (trim bench on
the trial netlist, model). An 8 µm coupling MIM, which kept the loop gain within 8 to 15 % of the old one, failed
two of the five samples (tanks of 1.1 and 3.5 mVpp with the loop pair balanced), because the rest of the mismatch
spreads the loop gain by about ±20 %. The trial was not taken. The offset cure has to come together with the loop
gain held over process and mismatch (gain_chain_bandwidth), or it moves the trim further off.

## Shift study stopped the trim bench under the bit-order fault
With the shift study in the trim bench, the planted bit-order fault (tune0 and tune3 swapped) made the bench exit
at every corner: the scrambled bank's frequency does not rise with the code (69.70, 81.35, 72.13, 85.34 GHz for
codes 0 to 3 at typical), so a shift of one bank step has no meaning, and the study's error voided the run, so
the fault gave no trim_centre figure at all (fault check of the clean-clone CI run of commit 4df674a). The bench
now leaves out only shift_error_ghz in that case, says so in its log, and prints the search's figures. The fault
then moved the searched centre to 9.78, 5.72, 0.84 and 8.78 GHz (fault check of the CI run of commit cfa4c8d).

## Loop followers past 1.5 V on hot fast silicon
The loop followers' Vce is the TIA's load drop plus their own Vbe and the swing on tp. The TIA's tail takes ngain,
which is largest on fast silicon at 125 °C, and regen's swing there is about twice that at slow_hot. With their
collectors on vcc the followers reached 1.593 V at 76 GHz and 1.564 V at 79 GHz on fast_cold's process at 125 °C
and 3.465 V, 1.563 and 1.536 V at 3.135 V, and 1.523 and 1.506 V on typical silicon at 125 °C and 3.465 V (1.512 V
at 76 GHz and 3.3 V) (breakdown bench, signoff sim of rows vce_hot_fast_76 to vce_hot_typical_79 on commit ffbd015
with the bench added, extracted core). The locked corners reach 125 °C only on slow silicon, where ngain and the
swing are least, so no locked row had seen it. The TIA's loads drop 0.63 V on average there, against 0.58 V on slow
silicon at 125 °C and 3.135 V (breakdown decks of make crossed with a measure added by hand). The followers'
collectors now share vfol, two 66 ohm rppd below vcc, which drop 0.2 V at their 6 mA. Because the two followers
swing in antiphase, their f/2 currents cancel in vfol, which then ripples only at f, 81 mV peak-to-peak on a 0.20 V
drop (waveform of the CI run's breakdown deck at fast_cold's process, 125 °C and 3.465 V, rerun with vfol, tp and
the follower's emitter saved), so vfol has no bypass. A 0.6 pF MIM from vfol to vcc gave 1.391 V against 1.402 V
without it, in a deck of the fast 125 °C, 3.465 V case edited by hand. A resistor in each follower's own collector
would move with that follower's current and load tp through its base-collector capacitance, which the shared node
avoids. On the redrawn regen the four rows read 1.403, 1.400, 1.336 and 1.333 V, and the loop pair (1.38 V in the
hand-edited deck) is next in line behind the followers. Their base-collector junction is forward-biased by 0.15 V
at worst, on fast silicon at -40 °C and 3.465 V, where ngain and the drop are least (four hand-edited decks read:
fast and typical silicon at -40 °C and 3.465 V, fast at 125 °C and 3.465 V, slow at 125 °C and 3.135 V). The least
input at slow_hot stayed at 242.2 mVpp (signoff sim of the sensitivity bench), and without mismatch at 250 mVpp the
tank grows by the same 1.92 between the divide bench's two windows.

The two new resistors move the kit's mismatch draws of every later device, so the five slow_hot samples at 250 mVpp
are new dice. Sample 4 divides, sample 1 divides in regen (205 mVpp tank) while the output counts 8 input periods,
sample 2 is still building (15 mVpp), and samples 3 and 5 do not start (signoff sim of the divide bench, slow_hot,
250 mVpp). With each sample's draws held and the followers' collectors put back on vcc by hand in the same decks,
samples 1, 2, 3 and 5 gave the same tanks within 1 mVpp and the same counts, and with the old draws an ideal 33 ohm
resistor and 0.6 pF on vfol left samples 1, 2, 3 and 5 within 0.5 mVpp of their old tanks. So the change itself
turns no sample from dividing to failing or back.

In the clean-clone CI run of commit 036f827 the least input at slow_cold read 132.8 mVpp against 125.0 mVpp before,
one step of the sensitivity bench's bisection, which was not traced further, and the other three corners read as
before. The trim bench kept its codes and G (2.54, 1.89, 1.20 and 4.47). Its worst centre error over tank shifts
rose from 1.31 to 1.42 GHz at typical and fell at the other corners, the loop gain's spread across the codes rose
by about 0.2 points at each corner, and slow_hot's run of passing codes lost code 10 (codes 4 to 9, still searched
to code 7).
