# pulse-harbor

pulse-harbor is a cell library for IHP SG13G2. It lets a radar front-end team decide, on one shuttle slot,
whether a high-speed latching (HLO) ECL flip-flop is worth its weaker storage. The current-mode cells are
drawn on npn13G2 from the kit's SG13_dev PCells by KLayout Python generators and run from 3.3 V. They are
judged at three corners, named after their VCC and temperature: typ_3p30V_27C (the typical corner),
slow_3p135V_125C (the slow corner) and fast_3p465V_m40C (the fast corner). The section Corners gives
their models and supplies.

## Set-up

You need the `signoff` command, which is the project's sign-off, and ngspice, KLayout with its Python
module, Magic and Netgen (which `signoff` runs), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3.12.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending` with its reason, and no release is cut while that list holds a row.

The library's code is one Python package, pulse-harbor, made of the packages `layout`, `characterize`,
`benches` and `study`. Install it editable into a Python 3.12 venv, beside the pinned packages of
`requirements.txt` (klayout-pex, lclayout, pytest, matplotlib and what they pull in). klayout-pex has no
wheels for other Python versions.

    python3.12 -m venv build/venv
    . build/venv/bin/activate
    pip install -r requirements.txt
    pip install --editable .

`.ci/run` does the same with uv, checks that every package imports, and then runs `make test`. Every
package that the design names is served from PyPI, so none is replaced. The generators, benches,
characteriser and study scripts run as modules from any folder, for example `python3 -m layout.build`,
`python3 -m characterize.characterize` or `python3 -m study.timing`, and make and signoff call them the
same way.

From the root of a clone, with the venv active:

    make          # draws every cell, extracts it and runs the benches at the typical corner
    make test     # characterises the latches, runs pytest, then signoff run on every signoff/*.toml

`make test` is what CI runs. `make` follows each bench's log while it runs, so you see each transient
start and end, and it leaves out the chain rows and the study. The budget table (Budgets) gives the time
of both on two cores.

## Cells

| cell | ports | what it is |
|---|---|---|
| ph_ecl_latch_static | D D_N CLK CLK_N Q Q_N VBR VCC VEE | series-gated D latch, transparent while CLK is high, 100 ohm loads |
| ph_ecl_tail_bias | VBR VCAS VCC VEE | bandgap shunt reference for the tail bases (VBR, 1.47 V) and the cascode bases (VCAS, VCC - 0.15 V) |
| ph_ecl_latch_static_pair | the latch's ports with 0 and 1 appended, VCC VEE | two latches abutted, to prove the abutment in DRC and LVS |
| ph_ecl_latch_hlo | D D_N CLK CLK_N Q Q_N VBR IL VCC VEE | HLO D latch, transparent while CLK is high, with the read tail of the static latch and its latch current taken from IL |
| ph_ecl_latch_sink | IL SEL[3] SEL[2] SEL[1] SEL[0] VBR VEE | latch-current sink of one npn13G2 into switched branches of 1, 2, 3 and 6 units of 0.25 mA on SEL[0] to SEL[3] |
| ph_ecl_clock_buffer | A VREF CLK CLK_N VBR VCAS VCC VEE | limiting clock buffer, two cascoded gain stages with emitter followers (3 mA into 133 ohm, then 3 mA into 100 ohm), level 2 in and out |
| ph_ecl_output_buffer | A A_N Y Y_N VCC VEE | emitter followers that shift a level-1 pair to level 2 |
| ph_divider_static | A VREF Y Y_N VBR VCAS VCC VEE | divide-by-two block of the clock buffer, a master and a slave static latch and the output buffer |
| ph_divider_hlo | A VREF Y Y_N SEL[3] SEL[2] SEL[1] SEL[0] VBR VCAS VCC VEE | divide-by-two block of the clock buffer, a master and a slave HLO latch each on its own ph_ecl_latch_sink, and the output buffer |

Data inputs and outputs are at level 1 (VCC to VCC - 0.3 V). Clock inputs are at level 2, one emitter
follower lower (VCC - 0.9 to VCC - 1.2 V at 27 C). VBR must come from ph_ecl_tail_bias, because the
latch's tail current follows from VBR less one VBE across its 200 ohm emitter resistor.

## Corners

The current-mode cells are judged at three corners, named as in `signoff/ecl.limits.toml`. Every row
holds at all three unless it names its own.

| corner | devices | HBT, resistors, capacitors | VCC | temperature | VDD | Liberty |
|---|---|---|---|---|---|---|
| typ_3p30V_27C | tt | typical | 3.3 V | 27 C | 1.2 V | lib/ph_ecl_typ_3p30V_27C.lib |
| slow_3p135V_125C | ss | wcs | 3.135 V | 125 C | 1.08 V | lib/ph_ecl_slow_3p135V_125C.lib |
| fast_3p465V_m40C | ff | bcs | 3.465 V | -40 C | 1.32 V | none yet |

The fast corner's Liberty is a later view (see `signoff/pending`), so signoff judges Liberty and arcs
at the typical and slow corners only.

## Layout

    make layout   # build/gds and build/lef
    make lef      # copies the built LEF over the committed files in lef/

Every current-mode cell is 18.90 um high, with VCC on Metal2 along the top edge and VEE along the
bottom, so latches and buffers abut into dividers with their rails joined. Pins sit on a 0.48 um grid
in x. The LEF files in `lef/` are written by the generator in `layout/` and committed. signoff checks
that they equal a fresh build.

signoff's DRC runs the kit's KLayout deck, which measures the wide-line spacing rules (M1.e, M1.f, Mn.e
and Mn.f) from the wide part of a line to the other shapes of the layer. It reports a wide line beside a
narrower one, but not two wide lines closer than the rule. The check in `layout/wide_space.py`
measures these rules between any two facing edges of which one is on a wide part, with the kit's values,
and pytest runs it on every cell. You can run it on a build as well:

    python3 -m layout.wide_space build/gds/*.gds

## Liberty and Verilog models

    make characterise   # build/lib/ph_ecl_*.lib from the extracted netlists
    make liberty        # copies them over lib/ and writes the Verilog models from the typical file

The characteriser in `characterize/` runs ngspice on the netlists that `signoff extract` writes, with
the tail bias cell as the fixture that signoff also uses. Its settings (table points, bisection range
and step count, simulator options) are in `characterize/ecl.toml`, and the cells, levels and corners
come from `signoff/ecl.toml`. The runs of one latch at one corner are batched into a few ngspice
processes, and at most `--jobs` of them run at a time, each on one thread. signoff's rebuilt check
compares the committed files in `lib/` with a fresh build to 1%.

The HLO latch is characterised with its D inputs at the 150 mV latch-phase swing and an ideal 1.5 mA
source on IL (code 6), with 1 Mohm beside it so that the latched operating points converge. The real
sink is left out of the fixture, so that the tables do not hang on how the extraction breaks up the
sink's nets. At code 6 the sink gives a few percent more or less than the fixture, depending on the
corner (the sink table in HLO latch and its sink). The tables hold for code 6 only
(`design:view:hlo_liberty_codes`).

In the read phase a 150 mV input leaves about 0.3 mA in the off read transistor, so the HLO latch's
high output sits only just above the 'vdd - 0.05' level of its Q pins at the slow corner. In the
characteriser's D to Q run at a 5 ps slew into 2 fF at the slow corner it settles 0.4 mV above that level
within the 250 ps window, 13 mV under its operating point, because the read transistor that has just
turned off is still hot. With its supply labels in the middle of the cell, 5 mV of rail drop put it
under the level, and the labels therefore sit between the loads (see HLO latch and its sink). The
operating points of the HLO latch start its dummies' bases 0.11 V below VCC (`[nodeset]` in
`characterize/ecl.toml`), without which its first static state did not converge at the typical corner.
The bases sit 0.15 V below VCC, but a start there failed the same state at the slow corner, so the
operating point hangs on the start value.

| figure | how it is measured |
|---|---|
| CLK to Q and Q_N, D to Q and Q_N | straight ramps of 5, 15 and 30 ps (20 to 80%) into loads of 2, 8 and 20 fF, timed at 50% and at 20 to 80% of the output's own settled levels. Each entry is the slowest over the other output's load (none or any table load). |
| setup and hold of D | against the falling CLK, by bisection between -20 and 20 ps in 6 steps (0.625 ps). The entry is the offset at which the latch stored the right value. |
| input capacitance | charge of the input's source over each edge less its base current before and after the edge, over the swing, as a mean over both clock states and both edges |
| static power | VCC times the cell's own VCC pin current at an operating point, for each state of D and CLK |
| internal power | the cell's VCC pin energy over a clock or data edge less its static current and the charge of the loads, on Q only |
| VBR capacitance | small-signal, from an AC run at 1 GHz |

D/D_N and CLK/CLK_N are differential pairs that switch together. Liberty has no way to say so for a
logic pin, so `complementary_pin` names the partner and the arcs sit on D and CLK. The outputs swing
about 0.28 V below VCC, which `output_voltage` states, and the tail current flows at all times, so
what the files call leakage is the cell's static power. Each file says this in a comment, and the row
`design:view:ecl_liberty_pins` carries it.

The Verilog models in `cells/ecl/` are written by `python3 -m characterize.verilog`. Their specify delays
are the typical table entries at 15 ps and 8 fF, and `$setuphold` takes the larger of the rising and
falling constraints there. For the static latch, setup is at most 0 ps and hold at least 0 ps at every point.
The HLO latch has a few entries of 0.6 ps setup and -0.6 ps hold. In both, setup and hold add up to
within one bisection step of zero at every point, so the latch decides at one instant close to the
middle of the falling clock.

Characterising the three latch cells at both corners takes 96 ngspice processes, and the budget table
gives their time on two cores.

## Benches

The benches in `benches/` run ngspice on the netlist that `signoff extract` writes, one thread per run.
signoff runs them at each corner, and the headroom bench also at every combination of -40, 27 and
125 C with 3.135, 3.3 and 3.465 V, 27 points a row.

| bench | prints |
|---|---|
| headroom | largest VCE of every npn13G2 of the static latch, the tail bias, the HLO latch and its sink at SEL 1111, and of ph_divider_static, ph_divider_hlo at SEL 1111, a lone clock buffer and a lone output buffer, smallest VCE of a conducting one (over 10 uA) and largest collector current per emitter, in four latch states and in the dividers with A 0.2 V above and below VREF from either stored value |
| bias | VBR, VCC - VCAS, the tail current, and the clock pair's fT at its operating point over the model's peak |
| swing | the static latch's single-ended swing on each output and its ratio to Iread x RL, with RL from the extracted netlist, and the swing that the HLO latch holds at code 6 and its ratio to Ilatch x RL |
| sink | whether each branch's rppd and switch widths are its weight times one unit. Then the latch current of two HLO latches, each on its own sink with the SEL lines shared, at SEL 0000, 0100, 0101, 1000, 1010 and 1111, and each code's current over (VBR - VBE) through the branches on, with VBE moved to that current. Then the capacitance on IL at code 6 from an AC run at 1 GHz and from a 20 mV triangle on IL, and the difference between the two latch currents of ph_divider_hlo at code 6. |
| hold | whether the HLO latch holds at code 6 on the extracted sink after the stressed write, its hold edge bisected from rest over VT / RL, over 2 VT / (RL - RE) and over the margin estimate 2 VT / (RL tanh(1 - RE / RL)), RE from the corner's model against an open-collector run, and the margin estimate against its hand value (see Hold test) |
| liberty | the typical and slow Liberty files against a second run. It takes a CLK to Q delay by ngspice's own measure, CLK and D capacitance by AC over the swing, static power at an operating point and the HLO latch's IL capacitance from an ideal voltage source, and sets the delay's slope over load against RL. |
| clock | the clock buffer's slowest 20 to 80 % transition at 1 GHz, its DC gain (the steepest slope of a DC sweep of A), and the transition over the hand value from the two |
| edges | the rising edges of Y - Y_N of ph_divider_static and of ph_divider_hlo at code 6 over 64 input cycles after 16 of settling, at each rate that a locked row names for the corner. At the lowest rate it also prints the output period by ngspice's own measure over twice the input period, and the cost of both dividers' transients, which is the HLO divider's wall time and Newton iterations a time point over the static divider's and the wall-time ratio over that of ngspice's own analysis times. |
| current | the core current of each divider at an operating point, its two read tails and, in ph_divider_hlo at code 6, its two sinks, and that current over the drop across each extracted resistor on those emitters divided by its value |
| wiring | the wiring load of CLK, CLK_N, MQ, MQ_N, SQ and SQ_N in both dividers' extracted netlists, each net's ratio of the HLO divider's to the static divider's, and the static divider's CLK again from an AC run of its wiring with CLK_N driven in opposite phase |

Each bench also prints one figure against a hand value or a second measurement, held by a row of
`signoff/ecl.toml`. `make benches` prints them at the typical corner.

The divider benches drive A with a 400 mV peak-to-peak sine against VREF at VCC - 1.05 V, starting at
its peak so that the master is transparent, and load Y and Y_N with 10 fF each as a stand-in for the
next block's clock-buffer input. An edge counts when Y - Y_N rises above +50 mV after it was last below
-50 mV, so a divider that keeps its zero crossings with too small an output fails. The transient's step
is at most 1 % of the input period and 2 ps, and every node has a 1 Tohm shunt, without which the
operating point of the clock buffer did not converge at the slow corner.

The headroom bench solves the two read states as operating points and reaches each held state by a
DC sweep that starts from the read state's solved nodes. A held state solved from scratch lands on
either side of the latch, or on its metastable point, and at the fast corner at 125 C and 3.135 V a
sweep started from a few node guesses ended without data.

## Study

    make -j4 study PYTHON=build/venv/bin/python   # rate sweeps at typical and slow, hold edges, klayout-pex

The study needs the venv's Python for its plots. The rate sweep runs the edge count of bench `edges` on
the netlists that `signoff sim` writes, on a grid from 0.125 to 128 GHz in 11 points, and bisects each
boundary to 1 % in a fixed count of steps. A boundary at the grid's end is reported as lying beyond it.
A run that ngspice stops early is a failed point, and its reason goes into the report. The static
divider's rates are in the table of doc/results/static_rate.md, with a plot of the edge-count error
against rate. doc/results/static_pex.md sets the signoff extraction against klayout-pex's 2.5D engine at
the typical corner. klayout-pex runs in capacitance mode only, because its resistance pass has no model
of the npn13G2 emitter window.

The HLO divider is swept the same way at codes 12, 6 and 4, on a grid that starts at 1 GHz, because
each of its runs below 1 GHz takes several minutes. Each sweep's highest rate is then bisected again with
the clock buffer's two output followers and their pull-downs taken out, and clk and clk_n driven through
10 ohm by ideal sines in antiphase at the high and low levels that the buffer gives in the sweep's own
10 GHz reference run. That bracket runs from the buffered highest rate, which must pass, to twice it.
doc/results/divider_rate.md sets both dividers side by side with their swing, core current, delay, rates
with the buffer and with the ideal clock, and each block's net loads from bench `wiring`, plots the
highest rate against Ilatch / Iread, and gives both hold edges of bench `hold` at every corner against
VT / RL, 2 VT / (RL - RE) and the margin estimate.

The static divider's range covers its locked rates at both corners (1 GHz at both, 80 GHz at the
typical corner and 60 GHz at the slow corner). Below its lowest rate the clock buffer's edges are too slow and
the output chatters (64 and more rising edges instead of 32). Above its highest rate some half-cycles of
the output stay under 50 mV and their edges are not counted, or the divider slips. The sweep's failing
rates just above the highest ones show both:

| corner | rate | rising edges | smallest output peak | run |
|---|---|---|---|---|
| typ_3p30V_27C | 90.0 GHz | 21 | 44 mV | `make study`, 2a85c1b |
| slow_3p135V_125C | 65.4 GHz | 33 | 78 mV | `make study`, 2a85c1b |

## Static latch and tail bias

The tail runs under the nominal 3.0 mA at the typical corner. It is largest with the resistors at bcs,
VCC at 3.465 V and 125 C, where no npn13G2 may carry more than 3.5 mA per emitter. Of the three corners
it is smallest at the slow corner, where row tail_current holds it at 2.7 mA or more. At -40 C and
3.135 V it falls lower, and no row holds it there. rppd's spread between bcs and wcs takes about 1.2 of
that 1.3 ratio, so the tail bias is sized to sit between the two limits.

| corner | tail current (row tail_current) | run |
|---|---|---|
| typ_3p30V_27C | 2.80 mA | signoff, 92cf7e3 |
| slow_3p135V_125C | 2.79 mA | signoff, c3aae34 |
| fast_3p465V_m40C | 2.85 mA | signoff, 92cf7e3 |

Row collector_current_max holds every npn13G2 under the 3.5 mA limit. Its largest currents are:

| cell | largest collector current per emitter | device and point | run |
|---|---|---|---|
| ph_ecl_latch_static | 3.36 mA | over the headroom points | signoff, c3aae34 |
| ph_ecl_latch_hlo at code 12 | 3.41 mA | latch clock transistor XQC3, fast corner, 125 C, 3.465 V | signoff, 441b2ce |
| ph_divider_hlo at SEL 1111 | 3.35 mA | the slave's latch clock transistor XSLAVE_XQC3, fast corner, 125 C, 3.465 V | CI, d7d8b73 |

## HLO latch and its sink

In ph_ecl_latch_hlo the read pair and the latch pair each have their own clock pair and current. The read
clock pair (Nx = 2) steers the read tail, sized as in the static latch, into the read pair while CLK is
high and into a dummy transistor while it is low. The latch clock pair (Nx = 1) does the opposite with the latch current from
IL. Both dummies have their bases at VCC - 0.15 V, the level-1 common mode, from a divider inside the
cell, so each tail conducts at all times and never saturates. In the latch phase the low output sits at
VCC - Ilatch x RL, the smaller swing that moves the next crossing forward. The loads are sized to
100 ohm as extracted.

The HLO latch (81.60 x 18.90 um) is one row of npn13G2: the read and latch pairs at the left edge as in
the static latch, so that a divider joins its data pins as briefly, then the read tail, the clock
transistors in the order QC1, QC4, QC3, QC2, and the two dummies. Each clock drives two bases on
neighbouring devices (CLK on QC1 and QC4, CLK_N on QC3 and QC2), joined on Metal1 straight across the
devices' edge and pinned there, so a clock brings no wire down to the input row. The latch clock pair
joins its emitters on Metal2 across their plates, and IL rises on Metal3 to a pin at 14.0 to 15.0 um.
The tail node runs on a track 1.3 um under the read track and the hold node 1.4 um over it, further
apart than in the static latch because their runs side by side are longer here. The dummy bases'
divider lies flat, RM1 over QD1 from its collector and RM2 under QC2 and QD2 to VEE. D, D_N and VBR are
Metal3 pins in the input row. Its supply labels sit between the two loads rather than in the middle of
the cell, because a cell-level run feeds each supply at its label, and 34 um of rail from the middle
took 5 mV off the output's high level at the slow corner, which a divider's straps do not.

The latch current comes from ph_ecl_latch_sink outside the latch, so one latch layout serves every ratio.
The sink is one npn13G2 (Nx = 2) with its base on VBR, so IL carries a single collector. Its emitter
feeds four branches to VEE, each one rppd in series with an sg13_lv_nmos switch whose gate is a SEL bit.
The select lines therefore stay at 1.2 V CMOS levels (VDD, 1.08 V at slow). The branches carry 1, 2, 3
and 6 units of 0.25 mA, and the code is the number of units on. A branch's rppd is 0.5 um wide and its
switch 8 um wide for each of its units.

| code | SEL[3:0] | Ilatch | Ilatch / Iread | use |
|---|---|---|---|---|
| 12 | 1111 | 3.0 mA | 1.0 | the static ratio, at which the collector-current row is measured |
| 8 | 1010 | 2.0 mA | 0.67 | study at the slow corner, in place of code 4 |
| 6 | 1000 | 1.5 mA | 0.5 | default |
| 4 | 0101 | 1.0 mA | 0.33 | study |
| 3 | 0100 | 0.75 mA | 0.25 | reported only |

Because all branches share one emitter, the emitter falls as more units are switched on, by the VBE
step and by the emitter resistance, about 15 ohm of the device at Nx = 2 and 7 ohm of extracted wiring
from its emitter plate to the resistors. Left alone, code 3 would come out 11 % above code 12 a unit.
The generator therefore sizes each branch's resistor for the emitter voltage at the code that first
switches the branch on: SEL[2] alone at code 3, SEL[3] alone at code 6, SEL[0] with SEL[2] at code 4
and SEL[1] with SEL[3] at code 8. Code 12 then comes out short, and every branch is raised by half that
shortfall. Each branch's switch and the wiring from its resistor to the switch's drains are counted at
145 ohm a unit, the switch's 115 ohm at the slow corner and 26 to 38 ohm of extracted wiring. A switch
of half that width let the spread between the slow and fast corners push code 12 to within 0.2 % of
the 3.5 mA limit of the Nx = 1 latch pair at the fast corner, 125 C and 3.465 V.

The sink is 20.16 x 18.90 um. The resistors stand side by side under the npn13G2, with their emitter
ends joined on a Metal2 bus below them that rises on Metal3 to the emitter plate. Their drain ends each
run on a Metal2 bar over the switches, which stand to the right of the npn13G2 with their fingers
upright. A switch has as few fingers as fit the cell, at most 16 um each (one finger at 8 and 16 um, two
of 12 um at 24 um and three of 16 um at 48 um), and a ptap strip under its sources ties its body at
the foot of every finger. Bench `sink` checks that each branch's rppd and switch widths are its weight
times the same unit, and prints the latch current of every code:

| corner | code 3 | code 4 | code 6 | code 8 | code 12 | run |
|---|---|---|---|---|---|---|
| typ_3p30V_27C | 0.762 mA | 1.019 mA | 1.514 mA | 2.025 mA | 2.840 mA | signoff, 441b2ce |
| slow_3p135V_125C | 0.748 mA | 0.997 mA | 1.475 mA | 1.964 mA | 2.736 mA | signoff, 441b2ce |
| fast_3p465V_m40C | 0.781 mA | 1.047 mA | 1.562 mA | 2.098 mA | 2.960 mA | signoff, 441b2ce |

The capacitance that the sink puts on IL, against that of the earlier sink of twelve unit transistors,
is given in design review R23.

The sink has no VCC port. A Metal2 strip along its top edge carries no net inside the cell and joins
the VCC rails of the cells on either side when it is abutted in a divider.

### Hold test

Bench `hold` bisects the latch current of the extracted HLO latch for the lowest value that holds a
stored state for 2 ns with the clock in the latch phase. A state is held when Q - Q_N keeps its sign and
at least 2 VT at the run's temperature for the whole 2 ns. Both stored values are bisected in the same
runs, from 0.5 VT / RL to 3.0 mA in 9 steps on a log scale, and the higher edge is reported. The lower
end must not hold and the upper end must hold, or the bench fails.

The bench writes a state in one of two ways. From rest, the operating point is transparent with D at the
stored value, the clock falls, and D never moves, so the state is written by the clock alone. This edge
is the one that row hold_edge sets against the margin estimate 2 VT / (RL tanh(1 - RE / RL)), the
current at which a pair degenerated by its emitter resistance keeps exactly the 2 VT of a held state
(design review R31). The stressed write holds the opposite state for 20 ns in the latch phase,
writes the new state in a 300 ps read, lets the clock fall and turns D back against the stored value,
as the slave of a divider does. The 20 ns leave the latch pair hot on the wrong side (design review
R22), which raises the edge. Row hold_nominal and both planted faults use the stressed write with the
latch on the extracted ph_ecl_latch_sink at code 6. CI bisects only from rest. `make study` sets
PULSE_HARBOR_HOLD_STUDY=1, and the bench then bisects after the stressed write too, at every corner.

RL is the mean of the two extracted loads. RE is the emitter resistance of an Nx = 1 npn13G2 from the
corner's model at the run's temperature, read from the files that the corner's header names, and it is
checked against the slope of VCE over the emitter current of an open-collector run with self-heating off
(row hold_re_second). Row hold_estimate_hand holds the margin estimate within 9 % of its hand value,
0.842 mA at 27 C for 100 ohm and the typical model's 28.52 ohm, scaled to the run's temperature.

| corner | RL | RE, model and open collector | code 6 on the sink | run |
|---|---|---|---|---|
| typ_3p30V_27C | 99.75 ohm | 28.5, 29.0 ohm | 1.516 mA | `make study`, 9944bba |
| slow_3p135V_125C | 107.59 ohm | 32.2, 33.1 ohm | 1.484 mA | `make study`, 9944bba |
| fast_3p465V_m40C | 92.42 ohm | 23.2, 23.5 ohm | 1.562 mA | `make study`, 9944bba |

Both edges, the three estimates and the codes that hold after each write are in the hold tables of
doc/results/divider_rate.md. The latch holds at code 6 after the stressed write at every corner.

Two planted faults under tests/faults resize SEL[3]'s branch of the sink, in the copy that signoff makes,
to one unit for 0.95 VT / RL at the typical corner (0.246 mA) and to three units for 0.9 times the
typical edge after the stressed write (0.957 mA). Each must fail row hold_nominal.

## Clock buffer and static divider

ph_ecl_clock_buffer is a limiting amplifier, because a divider whose clock crosses slowly oscillates
while both of its latches are partly transparent. Each of its two stages is a cascoded pair, with the
cascode bases on VCAS, rppd loads and emitter followers that bring the level-1 loads down to level 2
for the next stage. The first stage runs 3 mA into 133 ohm with an Nx = 4 input pair, and the second
3 mA into 100 ohm with an Nx = 6 pair. The npn13G2 emitter resistance (about 29 ohm at Nx = 1 in the typical
model) degenerates a small pair heavily, so the gain comes from large pairs and from the first stage's 370 mV
swing. The second stage restores the 300 mV clock level. Every follower carries about 2 mA.

| corner | DC gain (steepest slope of the DC transfer) | CLK - CLK_N, 20 to 80 % at 1 GHz | run |
|---|---|---|---|
| typ_3p30V_27C | 19.5 | 15.2 ps | signoff, a85228a |
| slow_3p135V_125C | 12.2 | 25.6 ps | signoff, a85228a |
| fast_3p465V_m40C | 30.8 | 9.4 ps | signoff, a85228a |

These figures are from bench `clock`, with the buffer driving the clock pairs of a divider's two static
latches from a 400 mV peak-to-peak sine at A. Row clock_transition holds the transition at 30 ps or
less. Row clock_transition_hand compares it with 0.6 of the clock's swing over the DC gain times the
sine's slope at VREF (1.26 mV/ps), and the measured edge is 1.14 to 1.15 times that hand value, because
the limiting stages compress the ends of each edge.

The single-ended input sets the first stage's size. The common emitter of the input pair follows the
higher of A and VREF, and when A falls it is discharged only by the tail current. With a larger pair or
a smaller tail the node cannot follow an 80 GHz sine, the pair rectifies the input, and the clock comes
out with a DC offset that stops the divider. A first design divided at 80 GHz as a schematic but not as
extracted layout:

| first stage | extracted at 80 GHz | run |
|---|---|---|
| 1.5 mA into 200 ohm, Nx = 6 | 0 edges, with the clock swinging from -11 to +204 mV | extracted layout of 1aeead4 |

The clock buffer (81.60 x 18.90 um) is drawn in two rows of npn13G2. The input pairs and their tails
sit in the lower row, and each cascode sits above its input transistor with its load and its follower
beside it, so the collector nodes C1 to C4 are short Metal2 straps and each emitter node is one Metal2
band over its tail. The first stage's input pair (Nx = 4) is narrower than the row above it, so it is
centred under that row, and C1 and C2 each take a 2.45 um Metal2 jog from the input collector to the
cascode emitter. The right half of each stage is the left half mirrored, and the load
nodes and the follower outputs of the two sides therefore carry the same wiring. The tail and follower resistors
lie in the gap between the rows, and F1 runs on past its own follower so that F1 and F1_N have the same
length. A, VREF and VBR are Metal3 pins under the lower row, CLK and CLK_N are Metal3 pins on the
second followers' emitters, and VCAS is a Metal3 bus under the VCC rail. Note that Magic puts about
16 ohm of wiring in series with each tail resistor of the buffer, against 11 ohm in the static latch,
mostly in the vias that the resistor ends need in the gap.

ph_divider_static (202.08 x 18.90 um) places the clock buffer, the master latch, the output buffer
(13.92 x 18.90 um) and the slave latch from left to right with their rails joined. The master is
mirrored, so its data pins come to its right edge and face the slave's across the output buffer. The
pins of every data net then lie within 58 um of each other. The clocks pay for this, because the
slave's clock pins are at the far end of the block.

The cells keep to Metal1 to Metal3, and every block net runs on Metal4 drops from its pins to one Metal5
trunk. The clocks run low beside VBR. The data trunks lie above them in the order SQ, MQ, SQ_N, MQ_N,
so that the two nets of a pair are never neighbours, and no data trunk comes closer than 2 um to a rail.
Each pair is matched in routed length by running its shorter net on past its last pin:

| pair | routed length | run on |
|---|---|---|
| CLK, CLK_N | 140 um | CLK_N, 6.2 um |
| SQ, SQ_N | 70 um | SQ_N, 29.1 um |
| MQ, MQ_N | 57 um | MQ, 9.4 um |

The wiring load of each clock and data net, as bench `wiring` sums it, is in the net-load table of
doc/results/divider_rate.md beside the HLO divider's (see HLO divider).

### Supplies of the divider

The block draws about 23 mA, which the cells' 1.2 um Metal2 rails cannot carry along 202 um without
starving the slave latch. The block is fed instead from two TopMetal1 straps along its edges, VEE from
the bottom edge and VCC from the top, and these straps are the VCC and VEE pins of its LEF. In a slice
you connect each strap from above anywhere along its length. The extracted netlist takes each pin at the
middle of its strap, where the label sits. Each rail is stitched to its strap every 4 um by a stack of
Via2 to Via4 (three rows of eight cuts) under three TopVia1 cuts, and Metal3 to Metal5 strips run along
the rail wherever the cells leave 0.3 um of room. The strips are left out beside any signal trunk
closer than 2 um to a rail, where the stacks stand 8 um apart instead. VBR is the only trunk that close,
and as a bias it may run beside the VEE strips, so both rails keep their strips and 4 um stacks wherever
the cells leave room.

The straps are 1.64 um wide, the least width that TopMetal1 allows, because every um more of the VEE
strap adds about 0.6 fF to CLK. MQ_N, whose trunk is the nearest to VCC at 2.5 um from the rail, still
couples 1.6 fF to VCC. VBR and VCAS gain about 12 and 9 fF to VEE and VCC, which only steadies
them.

Note that Magic merges TopVia1 cuts that stand 0.42 um apart or closer into one contact with one node.
Each stack therefore has its own group of cuts, because a row of TopVia1 along the whole strap would
join the strap to the rail at a single point in the extracted netlist.

With the block on the tail bias at the typical corner and A held at VREF + 0.2 V, an operating point of
the extracted netlist gives:

| latch | tail current | rise of the VEE rail at the tail resistor | fall of the VCC rail at the loads |
|---|---|---|---|
| master | 2.79 mA | 3.0 mV | 1.4, 1.7 mV |
| slave | 2.78 mA | 4.3 mV | 2.3, 2.2 mV |

The resistor ends themselves sit 13.2 mV further from VEE at each tail and 4.7 mV further from VCC at
each load. That drop is in the latch's own Via1 from each resistor head into its rail (4.75 ohm at the
tail and 3.4 ohm at a load in Magic's extraction), and the characterised latch has it too.

## HLO divider

ph_divider_hlo (299.04 x 18.90 um) places the clock buffer, the master's sink, the master latch, the
output buffer, the slave latch and the slave's sink from left to right with their rails joined. The
master and its sink are mirrored, so the master's data pins face the slave's across the output buffer
as in the static divider, and each sink stands on the IL side of its latch. IL runs on Metal4, level
with the latch's IL pin, 32 um over QC2 and the dummies to the sink's collector bar. Both sinks
share the SEL lines, and the block's SEL[3:0] pins are the master sink's own pins on Metal2.

The SEL trunks run on Metal5 at the height of the sinks' SEL pins (1.9 to 4.3 um) and VBR at 5.1 um.
Above them CLK runs at 7.4 um and CLK_N at 12.8 um, with MQ (9.3 um) and SQ (10.9 um) between them and
MQ_N (14.8 um) and SQ_N (16.4 um) above. With the two clock trunks 2.4 um apart, as in the static
divider, a probe of the same block gave 23.9 and 23.4 fF on CLK and CLK_N, because along the longer
HLO block their coupling, which counts twice, grows with the trunks. Every latch pin drops on Metal4
to its trunk, and each pair is matched in routed length as in the static divider. The supplies are fed from TopMetal1 straps
as in the static divider. SEL, like VBR, is static and may run beside the VEE strips.

Row hlo_wiring holds the wiring load of each clock and data net within 1.2 times the static divider's,
counted as bench `wiring` counts it. That is every extracted capacitor with one end on the net, with a
capacitor to the other net of the pair counted twice. The loads of both blocks are in the net-load table of
doc/results/divider_rate.md. The HLO block is longer than the static block by its sink and by the
latch's four extra transistors, so its clock trunks span 1.45 (CLK) and 1.52 (CLK_N) times the static
block's, and its clock nets stay within the row because they do not run beside each other.

The block's core current is the emitter current of its two read tails and two sinks. The budget table
gives it at the typical corner against its 9 mA line, the rate table of doc/results/divider_rate.md gives
it at the typical and slow corners, and its largest collector current is in the collector-current table
of Static latch and tail bias.

| figure | value | run |
|---|---|---|
| core current at code 6 at fast_3p465V_m40C | 8.77 mA | CI, d7d8b73 |
| difference between the two latch currents at code 6 (row sink_mismatch) | under 0.5 % | CI, d7d8b73 |

The logic check runs the block at code 12 (SEL 1111), where the latch phase keeps the 300 mV read
swing. At code 6 the output swings only 150 mV in the latch phase, no more than the spread of the output
followers' VBE between -40 and 125 C, so no single pair of output levels serves all three corners. The
edge-count rows judge code 6.

## Rows that the HLO divider misses

Each row below stands in `signoff/pending` with its reason. The block also misses the stretch row
budget_wall on its simulation time (Budgets).

| row | point | ph_divider_hlo gives | run |
|---|---|---|---|
| hlo_low_rate | slow corner, 1 GHz, code 6 | 41 rising edges instead of 32. It follows the clock, one output edge a cycle, for its first 34 ns. | `make study`, 2a85c1b |
| edges_period_hand | slow corner, 1 GHz, code 6 | 20 output periods from its 10th rising zero crossing in 20.1 ns, 0.502 of twice the input period | CI, c8fbb41 |
| hlo_high_rate_typ | typical corner, 100 GHz, code 6 | 0 rising edges, with Y - Y_N between +3.1 and +25.1 mV | CI, c8fbb41 |
| hlo_high_rate_slow | slow corner, 75 GHz, code 6 | 0 rising edges, with Y - Y_N between +6.9 and +9.7 mV | CI, c8fbb41 |
| vce_min_on | code 12, 125 C, typical and slow corners | 6 of 27 points miss. The latch clock pair leaves 11 to 18 uA of its 2.7 to 3.1 mA on the off side, and the off latch transistor carries it at VCE 0.28 to 0.32 V. The least is 0.283 V at the master's XQL1 at the typical corner and 3.465 V (0.287 V in the lone latch). | CI, c8fbb41 |

The block divides at 1 GHz at the typical and fast corners. At the slow corner it starts from an
operating point in which both latches have held one state since power-up, and it follows the clock
before it divides. With self-heating switched off in the npn13G2 model the same deck gives 32 edges from
the first cycle, so the cause is the self-heating of design review R22. The on side of a latch pair that
has held one state runs hotter than the off side, and at 125 C the current of code 6 leaves little
margin against that offset. The first HLO block followed the clock for a shorter time (design review
R22), and the cause of the longer start in the compact block was not run apart.

The rate table of doc/results/divider_rate.md gives the block's highest rates at codes 12, 6 and 4 beside
the static divider's, from one commit, with the clock buffer and with the clock nets driven by ideal
sines. At code 6 the compact block reaches the static divider's highest rate at the typical corner and
stays under it at the slow corner. With the ideal clock the static divider gains more than the HLO
divider at both corners, so the clock buffer holds the static divider back more, and of the two latches
the HLO latch is the slower. The probe that set row hlo_wiring expected about 93.5 GHz (typical) and
63.7 GHz (slow) at code 6 for a block at the static block's loads. The compact block stays a few percent
under both, and the difference was not run apart.

Row vce_min_on misses because the 300 mV clock of the Nx = 1 latch clock pair, less the ohmic drop of the
on device, does not switch it fully. Design review R21 gives why the pair stays at Nx = 1.

## Budgets

| budget | line | last run | run |
|---|---|---|---|
| whole CI run, 2 cores | 50 min | 19 min 13 s | CI, d7d8b73 |
| installs (apt, venv, packages) | 1 min | 9 s | CI, d7d8b73 |
| layout and extraction (lclayout and OpenROAD not built yet) | 4 min | 6 s | CI, d7d8b73 |
| characterisation, three latch cells at typical and slow | 6 min | 193 s | CI, d7d8b73 |
| pytest | 2 min | 48 s | CI, d7d8b73 |
| signoff run, ecl.toml, three corners | 28 min | 898 s | CI, d7d8b73 |
| of that, logic, arcs, spec and faults, side by side | | 612, 416, 861 and 37 s | CI, d7d8b73 |
| spec benches, all their runs, and the span from first start to last end | | headroom 1202 s (27 points) over 614 s, edges 353 over 219 s, sink 102 over 69 s, bias 50 over 29 s, hold 31 over 20 s, swing 16 s, current 14 s, clock 12 s, liberty 8 s, wiring under 1 s | CI, d7d8b73 |
| one divider transient, 80 input cycles at 1 GHz | 60 s | 30 to 33 s (static), 64 to 74 s (HLO) | bench `edges`, CI, d7d8b73 |
| that transient, ph_divider_hlo over ph_divider_static, wall time | 2 | 2.10 to 2.25 | bench `edges`, CI, d7d8b73 |
| the same, Newton iterations a time point | 1.5 | 1.005 to 1.010 | bench `edges`, CI, d7d8b73 |
| `make` on a fresh clone | 8 min on 2 cores | 5 min 49 s | `make`, d7d8b73 |
| `make test` (the CI test step) | | 19 min 5 s | CI, d7d8b73 |
| core current of ph_divider_static at typical | 6 mA within 10 % | 5.57 mA | bench `current`, CI, d7d8b73 |
| core current of ph_divider_hlo at code 6 at typical | 9 mA within 10 % | 8.57 mA | bench `current`, CI, d7d8b73 |

The CI run is one `.ci/run` on a clean clone with an empty HOME, held to two cores with
`taskset -c 0,1`. `make` ran on a second clean clone at the same time, held to two other cores. The
transients and ratios are one figure a corner. The signoff checks run side by side, and
`python3 -m study.timing` prints their times from `build/signoff/ecl`. A check's time comes from the
report, and that of a bench or a logic deck spans from its command file, written as the run starts, to
its log, last written as it ends.

The wall-time ratio moves with the load on the machine, so row budget_wall is a stretch row and the miss
stands in `signoff/pending` (`design:budget:divider_transient`). The iterations a time point are counts
and are held by row budget_iterations. Row budget_wall_second holds the wall-time ratio within 10 % of
the ratio of ngspice's own analysis times. Design review R33 gives the cause and the figures of the
redraw. Since that redraw signoff's logic decks of both dividers take the same Newton iterations a time
point (table below), and when they run side by side with the other checks their times follow the
scheduling more than the circuit. The logic decks' ratio is not held to 2 (design review R37).

| figure | value | run |
|---|---|---|
| edge transient, wall time over the static divider's, two runs one after the other on an idle machine of eight cores | 2.06 and 2.19 | block of 441b2ce |
| the same, bench `edges` run alone at the typical and slow corners | 2.56 and 2.29 | block of 441b2ce |
| the same, in CI on two cores | 1.84 to 1.99 | CI, 441b2ce |
| logic deck of each divider, Newton iterations a time point | 3.0 | block of 441b2ce |
| HLO divider's logic deck at the typical corner over the static divider's, run as a pair on the idle machine | 10.8 and 13.1 s against 4.6 and 7.6 s, 1.7 to 2.4 times | block of 441b2ce |
| the same, side by side with the other checks on two cores | 0.42 to 1.35 | CI, d7d8b73 |

The chain rows, the upset rows, the CMOS cells, the routed block and the slices are not built yet,
and the signoff line is set for them.
