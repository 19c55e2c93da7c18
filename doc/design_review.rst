=============
Design review
=============

We track here every finding against the plan of the ambient DAC ("Ambient-light cancellation DAC and its sizer"),
the fix that the plan now carries, and the test or run that must show the fix works. A finding is closed only when
that test or run exists in the project and passes.

At present the project contains dac_core, which holds the eight steered units and the reference branch, the
characterisation steps of the sizer (gm/ID tables, matching and noise fits, resistor runs), the sizing and
verification steps ("Sizing the dac_core units"), which set the sizes of dac_core, and the schematic of the whole
block ("The ambient DAC") with its decoder, cascode drivers, VC branch, gate-line filter and FAST_START switch.
The whole block has its dc, compliance, noise, settling, temperature-step and power-up benches, held by sign-off
on the schematic netlist. The layout of the whole block is not built yet. Each row below says which test or run
exists and which is still waiting.


Findings of the first review
============================

These are the eleven findings of "Design review of the ambient DAC plan". Its cases were worked out analytically and in short
ngspice runs on the first-look sizes (main device 40/16, cascode 20/4, about 100 kOhm of degeneration, 30 pF
filter), at tt unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - In the project
   * - 1
     - A code step disturbs the filtered gate line for seconds.
     - high
     - Stepping from code 0 to 7 at tt and 27 C lifted VGF from 0.690 V to 0.756 V. The output read 10.06 uA
       instead of 8.00 uA over the whole 40 us window and recovered with a time constant of tens of seconds. A unit
       that is switched off holds about 0.5 pC in its inverted channel, and that charge lands on VGF when the unit
       turns on.
     - Every main device stays on, and two cascodes driven in antiphase send its current either to OUT or to the
       dump node. The supply-overhead stretch row is given up in exchange.
     - A code-step run of the whole DAC at schematic level that prints the shift of VGF (under 1 mV), and the
       settling bench judged against the DC current at the new code.
     - Built on the schematic. A code-step run of the whole block (tests/cases/codestep.sp, 0 to 7 and back, OUT
       held at 0.9 V) moved VGF by at most 0.35 mV over the five corners at -20 C and 85 C, and pytest runs it at tt,
       27 C and ff, -20 C with a 1 mV bound. The settling bench judges every step against the DC current at the
       new code, and its worst figure over the 15 points is 0.026 us (sf, -20 C) ("The ambient DAC", sections
       "Benches" and "Rows at schematic level"). The extracted level waits for the layout.
   * - 2
     - The settling bench judges a step against its own last sample.
     - high
     - The run of finding 1 counted as settled after about 1 us although it stayed 2 LSB away from the right
       current.
     - The bench takes its target from an operating point at the new code in the same deck and measures settling
       against that DC current.
     - The settling bench, checked once against a fixed final value written into the deck.
     - Built. benches/settling.sp takes each step's target from an operating point at the new code in the same
       deck. tests/test_dynamic.py runs the deck on an ideal stand-in whose current approaches each code's DC
       current with a known time constant, and the figure matches tau x ln(step / 0.5 LSB) within 2 % (20.40 us
       and 19.60 us for the cases just past and just inside the row, with either the 0 to 7 or the 4 to 3 step
       the slowest). A step that never reaches its band reads the whole 100 us window, and a cell whose current
       falls with the code is judged like one whose current rises.
   * - 3
     - The cascode drivers invert the code.
     - high
     - Tk is high for every code of at least k, and an inverter pulled the output cascode gate of unit k to VSS
       whenever Tk was high. Code 7 then sank 1 uA and code 0 sank 8 uA, a gain error of -87.5 %.
     - Tk drives the output cascode gate to VC and the dump cascode gate to VSS.
     - The dc bench on the schematic of the whole DAC, where code 7 must sink 8 uA.
     - Built. The driver of ONk inverts NTk and the driver of OFFk inverts Tk, both on VC. The dc bench on the
       schematic netlist at tt and 27 C printed zero_scale_ua = 0.99999 (code 0) and full_scale_ua = 8 (code 7), and
       the gain error held within 0.003 % at all 15 points. A pytest case evaluates the decoder and drivers at
       switch level for all eight codes from the block's device list, and four copies with one gate input
       swapped and one with a pull-down removed must fail it.
   * - 4
     - The driver PMOS is too weak at ss and -20 C.
     - medium
     - A 0.42/0.15 driver PMOS with its n-well on VDD saw 0.91 V of back bias at VC = 0.80 V. A full-scale step
       needed 22.9 us to reach 7.5 uA.
     - Every driver PMOS is placed in an n-well of its own tied to VC and is sized at ss and -20 C. The same step
       then took 1.9 us.
     - The settling bench at ss and -20 C.
     - Built on the schematic. Every driver PMOS of the block has its source and n-well on VC (pytest on the
       block's device list). The settling bench read 0.0064 us at ss and -20 C and at most 0.026 us (sf, -20 C)
       over the 15 points, against 20 us. In a first transient of the previous part, without the VC capacitors,
       a full-scale step took 0.58 us with the wells on VC and 2.3 us with them on VDD.
   * - 5
     - The settling bench measures integration artefacts and an unstable load.
     - medium
     - With trapezoidal integration and 1 ns edges the gate charge rang, so the output read 6.76 uA where gear
       gave 10.06 uA. The load model (1 MOhm, 10 pF, amplifier of 1 MHz) had about 7 degrees of phase margin and
       dragged OUT down to 0.12 V.
     - Transient benches use method=gear. A 2 pF capacitor across the 1 MOhm feedback resistor holds OUT between
       0.44 V and 0.93 V.
     - One comparison of the settling figure with a second integration method, and a run that prints the lowest
       OUT during each step.
     - Built. Every transient bench uses method=gear, and the settling bench's load is the plan's model with
       2 pF across the 1 MOhm feedback resistor. The bench prints the least OUT in each step's window, 0.554 V
       on the 0 to 7 step (tt, 27 C) and 0.85 V to 0.90 V on the others. pytest compares the settling figure of
       the block at tt and 27 C with a run at half the time step and trtol 1 instead of 7 (9.4 ns against 7.8 ns,
       within the test's 25 %). A copy of the bench with method=trap read 100 us on the 0 to 7 step (never inside
       0.5 LSB in its window) and 16.1 us on 7 to 0 at tt and 27 C, against 9.4 ns and 3 ns with gear, so the
       ringing of the finding is still there with trapezoidal integration.
   * - 6
     - ngspice gives the body of res_xhigh_po no thermal noise.
     - high
     - At 85 C a 128 kOhm res_xhigh_po showed 1.6e-14 A/rtHz, where 4kT/R gives 3.9e-13 A/rtHz. With the missing
       noise added, the first-look units alone came to 155 pA, above the 150 pA row.
     - The units are degenerated with res_high_po, whose model carries the full 4kT/R.
     - A .noise run of a single res_high_po compared with 4kT/R, and a note on res_xhigh_po in the list of known
       model limits.
     - Built. The units and every resistor of the block are res_high_po, and the noise bench's list of sources
       shows each resistor body with its thermal noise (the unit resistors give 73 pA of the 117 pA at ff and
       85 C). ``orgel-sizer noise`` holds a lone res_high_po (0.35 x 160 um) against 4kT/R at every corner and
       temperature and reads 0.9999997 of it each time. A res_xhigh_po of the same size at tt, 27 C reads
       1.896e-4 of 4kT/R, which is the share of its two heads, so its body makes no noise. Both runs and the
       note are in "Characterisation of the kit" (sections Resistors and Model limits seen here).
   * - 7
     - Noise, compliance and area do not close with a 40/16 main device.
     - high
     - At 85 C no resistor drop met both the noise share of the units (ff, low passives) and the 1 % compliance
       (ss, high passives). An 80/16 device left a window of 15 mV, and 160/16 overflowed the area.
     - The sizer holds noise (ff, low passives, 85 C), compliance (ss, high passives, -20 C) and area in a single
       search. The units get 75 % of the noise power, and the filter capacitance comes from the main device gates
       and from MIM above the array.
     - The report of the sizer for these three figures at its chosen point, each checked against an ngspice run.
     - Built. ``orgel-sizer size`` holds the units' noise, the compliance change and the core's area in one
       search, each at all 15 corner and temperature points rather than at an assumed one. At its point (56/8,
       8/1, 16 x 10 um, VC 1.105 V) it names ff at 85 C for noise (103.2 pA predicted, 102.9 pA in ngspice),
       ss at 85 C for compliance (0.774 % predicted, 0.740 % in ngspice) and 10,364 um2 of area (the built GDS
       gives the same), all in ``make verify``. The plan's worst corners for the start sizes (ss and fs at -20 C)
       are not the worst at a VC inside the window, which a pytest case shows.
   * - 8
     - The filter resistance that noise needs conflicts with leakage on VGF.
     - high
     - With 30 pF the filter needed about 0.8 TOhm. One minimum n+ diffusion on VGF behind 0.25 TOhm pulled the
       unit current 2.7 % low with gmin at 1e-15 and 93 % low with the ngspice default of 1e-12. The resistance of
       the pseudo-resistor fell about 400 times from 27 C to 85 C.
     - Every diffusion on VGF is placed in an n-well tied to the reference gate, so no junction on VGF faces a
       rail. R and C are chosen from the noise and leakage inequalities together, with R taken at 85 C. FAST_START
       bypasses the filter at power-up.
     - The dc bench at 85 C with the default gmin, and a power-up run with and without FAST_START.
     - Partly built. The only diffusions on VGF are the last filter element and the FAST_START switch, both pfets
       in the n-well on IREF, the reference gate. A pytest case checks this on the block's device list, and copies
       with the switch as an nfet in the substrate or the element's well on VDD must fail it. The dc bench at 85 C
       on the schematic netlist gave gain errors of +0.00054 % (tt), +0.00283 % (ff) and -0.00054 % (ss) with
       the benches' gmin of 1e-15 S, and +0.00053 %, +0.00283 % and -0.00056 % with ngspice's default of 1e-12 S
       (``signoff sim ... dc --schematic --samples 0 --at temp=85`` at each corner). A copy of the netlist whose
       switch was an nfet with its drain on VGF read -14.1 % at 1e-15 S and -45.5 % at 1e-12 S at tt and 85 C.
       This part chose R and C from the noise and temperature-step bounds together (four elements biased from a
       replica of 128 element-sized devices, 162 to 290 GOhm below 85 C, with 59 to 72 pF on VGF), and
       the dc bench at 85 C on the new netlist moved by at most 0.0002 % (ff) between the two gmin values. The
       power-up bench reads within -0.0075 % to +0.0034 % at all 15 points with FAST_START, and a copy with FAST_START
       low read -99.99 % at 1.3 ms and stayed outside 3 % for 16 s to more than 600 s. At 85 C the filter's
       resistance is set by the junctions of the chain and on VGF, 96 to 98 GOhm, which finding 22 below treats.
   * - 9
     - DNL does not catch the half-width MSB fault.
     - medium
     - Halving the transistors of one unit and leaving its resistor as it was gave a DNL of -0.18 LSB at a 0.1 V
       resistor drop and -0.11 LSB at 0.19 V. Both pass the 0.2 LSB row even without mismatch.
     - The fault halves the whole unit, resistor included, so its current drops to about half (about -0.48 LSB).
     - The faulty copy, simulated once at tt without mismatch before the fault is entered.
     - Not built yet. It needs the fault, the schematic of the whole DAC and the dc bench.
   * - 10
     - The drain_contact_open fault may open nothing.
     - medium
     - When the fingers share an internal node, opening the drain of one finger left the gain error practically
       unchanged. With four separate legs it moved by -3.1 %, which still passes from a start of +0.5 %. A 20 um
       drain has about 50 contact cuts.
     - The fault removes every cut of one unit's path to OUT at one level, so the whole unit is cut. The first
       fix, a single via stack per unit, weakened the design so that the fault would be caught, and was replaced
       (case 5 of the second review): every level of every unit's path holds at least two cuts.
     - The faulty copy simulated at tt, which must read close to -12.5 %.
     - Not built yet. dac_core draws 2 x 2 via1 cuts from each output cascode's drain strap to OUT, and
       ``orgel-sizer cuts`` counts them. A copy with all four cuts under unit 3 deleted failed the LVS match of
       ``signoff extract`` (port OUT lacks one nfet_01v8 source/drain). The fault and the simulation of the
       faulty copy need the whole layout and the dc bench.
   * - 11
     - The Pelgrom bug can hide inside the fit.
     - medium
     - With the square root dropped, a fit over 1 to 256 um2 in log space returned four times the true coefficient.
       The prediction then agreed exactly at 16 um2 and came out 28 % low at 640 um2 with degeneration, which is
       inside the 30 % tolerance.
     - Verify compares bare pairs without degeneration at both ends of the fitted range as well as the sized unit,
       and fails when the residual of the fit exceeds 15 %.
     - The patch pelgrom_no_sqrt applied to a copy must make verify fail.
     - Built. The fit and every prediction take the area term from one function (``pelgrom.area_term``), and the
       model carries a length and a width term (finding 17), which brings the nfet's residual from 23.9 % to
       11.2 % at seed 1. ``orgel-sizer verify`` compares bare pairs at 1 x 1 um, 16 x 16 um and the sized
       56 x 8 um (within 8.4 %, 3.2 % and 1.6 %) and fails past a 15 % residual. The patch pelgrom_no_sqrt makes
       verify print ``verify: FAIL`` on a copy, and it is the [[fault]] pelgrom_no_sqrt of signoff, whose faults
       check passed.


Cases from a second review
==========================

A second review of the plan was filed as an issue with five cases, found by reading the plan. The plan now carries
a fix for each (findings 12 to 16 of "Design review of the ambient DAC plan", section "Second review"), and the
locked table gained three binding rows for them: gain_error_mc, temperature_step and power_up. The runs below were
made on dac_core, the only part of the block that exists.

Case 1. The static part was run once on the extracted dac_core (``build/extracted/dac_core.spice``) at tt in a
scratch deck that holds the same sources as ``orgel-sizer core-steps`` at code 7. Settled at 10 C, REF (and with
it VGF) sits at 0.74523 V, and settled at 30 C at 0.73113 V, so the reference gate moves by -0.70 mV/K. With the
circuit at 30 C and VGF held at its 10 C value, I(OUT) reads 8.425 uA against 8.002 uA settled, a full-scale error
of +5.3 %. A 1.07 mV step of VGF at 30 C moves I(OUT) by 32 nA, so the transconductance from VGF to the output is
about 30 uS, lower than the 47 uS of the case because the units are degenerated more strongly. The case therefore
holds for the start sizes, with +5.3 % instead of 9 %, against the 3 % limit. How long the error lasts depends on
the filter, which did not exist then.

Case 1 on the whole block. The tempstep bench holds VGF at its settled value for T + 20 K and for T - 20 K, where
each lies inside -20 to 85 C, releases it at T and reads the gain 60 s later. The start error was 4.3 % to 6.5 %
(VGF 12.7 mV to 15.0 mV away), and 60 s later the worst of the 15 points read -0.347 % (ss, 27 C, the step from 7 C).

Case 2. ``make core-mismatch`` (40 samples of the schematic netlist at tt_mm, 27 C, seed 1) gave a sigma of
0.351 % for one unit against the reference and 0.265 % for the full scale against 8 x IREF, with a mean of
+0.041 % for both. The estimate from the kit's mismatch terms is 0.347 % and 0.260 % ("dac_core of the ambient DAC",
section "Mismatch of the core"). The case's arithmetic holds for the plan's first-look spread of 1.5 to 1.8 %, but at the
start sizes of dac_core the 3 % limit lies more than ten sigma from the mean, so the nine-part reference is not
needed there.

Case 5. The previous layout drew one via1 from each output cascode to OUT, single via1 and via2 cuts from each
main drain to its cascodes, and one via1 at each end of the met2 jumper that carries the right half of VGF. The
repaired layout drew 2 x 2 cuts at every via level (``orgel-sizer cuts`` counted 4 at every hop of every path), and
a copy with only one of the four cuts under unit 3's output cascode left passed ``signoff extract`` and failed the
cut check, so LVS alone would not have caught the single cut. The compact floorplan that followed keeps 2 x 2 on
the drops to OUT and DUMP and draws two cuts, one above the other, on the narrow landings of the routed paths.

Case 2 on the whole block. Sign-off holds gain_error_mc on the schematic netlist in 40 samples (seeds 1 to 40 at
tt, 27 C). On the netlist of this part the 40 gain errors ran from -0.568 % to +0.695 % with a mean of -0.022 % and
a sigma of 0.318 %. The sizer predicted a unit spread of 0.273 %, so eight units over one plain reference unit
spread by 0.273 % x sqrt(1 + 1/8) = 0.290 %. The 40-sample sigma is 10 % above that, inside the spread of a sigma
taken from 40 samples (about +/-22 % at two standard errors). The netlist of the previous part gave 0.215 % with
the same seeds, because the kit draws each instance's mismatch in netlist order. ``make mc`` with 200 samples
(seeds 101 to 300) gave a sigma of 0.293 % and a mean of +0.027 %, 1 % above the prediction, with the worst sample
at +0.938 % (seed 250).

Cases 3 and 4 on the whole block. The power-up bench starts every node at 0 V, holds OUT at 0 V until 0.2 ms and
FAST_START high until 1.2 ms. With the switch (at most 1.13 MOhm, sf, -20 C) the gain at 1.3 ms lay within
-0.0075 % to +0.0034 % at all 15 points. A copy with FAST_START tied low read -99.99 % at 1.3 ms, with VGF at 0.15 V
to 0.16 V, so a switch that never closes fails the row by a wide margin.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Case
     - Severity
     - Failing case
     - Suggested fix
     - Covered by
     - In the project
   * - 1
     - The filtered gate line cannot follow temperature.
     - high
     - The PMOS pseudo-resistor of the filter is sized at 85 C, where 83 GOhm with 57 pF gives 4.7 s. At 27 C its
       resistance is about 400 times higher, so the time constant is about 1,900 s there, and longer in the cold.
       When the chip warms from 10 C to 30 C, the reference gate moves by roughly -0.8 mV/K (16 mV in all) while
       VGF stays where it was. At 47 uS from VGF to the output, the full-scale current then reads about 0.75 uA
       (9 %) high against the 3 % gain limit, for tens of minutes. Every gain run passes, because each one starts
       from an operating point at its own temperature.
     - Bias the filter element so that its resistance stays near its 85 C value over the whole temperature range.
       Add a bench that starts VGF at its value for another temperature and checks how the gain recovers.
     - The binding row temperature_step (gain within 3 % 60 s after a 20 K step, VGF starting at its value for
       the old temperature) at 5 corners and 3 temperatures.
     - Built on the schematic. The filter element is a chain of four pfets whose gate comes from a replica of
       128 devices of exactly the element's size on 36 pA to 56 pA derived from IREF, so the chain's channel
       resistance is about 4 x 128 x UT / I_bias. The filter bench read 162 to 290 GOhm from -20 C to 27 C (time
       constant 9.6 s to 21 s) and 96 to 98 GOhm at 85 C, where the junctions take over. Sign-off
       holds temperature_step on the schematic at every corner and temperature (worst -0.347 % (ss, 27 C, the step from 7 C)). The
       extracted level stays in signoff/pending.
   * - 2
     - Gain error leaves out mismatch.
     - high
     - With one plain unit as reference and a unit spread of 1.5 to 1.8 %, the full-scale gain, eight units over
       that reference, spreads by about 1.9 %. Without any systematic error 6 to 12 % of chips then miss 3 %, while
       every corner run passes, and DNL and INL cannot see a reference error.
     - Draw the reference resistor from nine unit resistors where the spread needs it, add mismatch to the gain
       budget, and hold 3 % in every mismatch sample.
     - The binding row gain_error_mc (gain within 3 % in each of 40 samples).
     - Partly built, and the row stays listed. The sizer limits the unit spread so that the gain of eight units
       over one plain reference unit stays inside 3 % less the margin in all 40 samples with chance 0.99, which
       allows 0.617 %. The sized unit spreads 0.273 % (0.265 % in 200 units in ngspice), so the nine-part
       reference, needed above 0.8 %, is not drawn. ``make core-mismatch`` on the sized core gave a full-scale
       sigma of 0.302 % and a worst sample of -0.858 % in 40. On the whole block's schematic netlist sign-off
       holds gain_error_mc in its 40 samples (worst +0.695 %), and ``make mc`` read a sigma of 0.293 % in 200
       (case 2 above). Only the extracted level stays in signoff/pending, because the whole block is not laid
       out.
   * - 3
     - If OUT is low during FAST_START, the DAC starts about 3 LSB wrong and stays there.
     - high
     - Powered up at code 7 before the amplifier drives OUT, the eight main devices lose their drain voltage, and
       about 4 pC of channel charge lands on VGF after FAST_START falls (70 mV on 57 pF, about 3 uA too much),
       decaying only with the filter.
     - Hold FAST_START high until OUT has been inside 0.3 V to 1.5 V for at least 1 ms, pulse it again after OUT
       has left that range, and bench that order.
     - The binding row power_up, whose bench releases OUT to 0.9 V only at 0.2 ms and holds FAST_START until
       1.2 ms. The port table of the plan now states the order.
     - Built on the schematic. The powerup bench brings OUT to 0.9 V at 0.2 ms and lowers FAST_START at 1.2 ms,
       and sign-off holds power_up at every corner and temperature (within -0.0075 % to +0.0034 %). The port table of
       "The ambient DAC" states the order. The extracted level stays in signoff/pending.
   * - 4
     - No bench ever raises FAST_START, so a switch that is too weak or never closes passes sign-off.
     - high
     - Every bench ties FAST_START low and starts from an operating point. A 30 MOhm switch leaves VGF 44 %
       charged after 1 ms, and a switch that never closes leaves the DAC sinking almost nothing for hours when
       cold, while every row passes.
     - A power-up bench at all 15 corner and temperature points that starts VGF at 0 V, holds FAST_START high for
       1 ms and requires the full scale within 3 % afterwards.
     - The binding row power_up at 5 corners and 3 temperatures, starting with VGF and OUT at 0 V.
     - Built on the schematic. The switch is a 2/0.15 um pfet in the IREF well, gated from an inverter of
       FAST_START on VDD, with at most 1.13 MOhm (sf, -20 C). The powerup bench raises FAST_START from VGF at 0 V
       at all 15 points. With FAST_START tied low the same bench read -99.99 % at 1.3 ms (tt, ss at 27 C and
       -20 C).
   * - 5
     - Each unit is limited to one via to OUT only so that a planted fault is caught.
     - high
     - One open via in silicon removes a whole unit (12.5 % of full scale, and a lost step for units 1 to 7),
       while DRC, LVS and every row pass.
     - At least two parallel vias at every level of each unit's connection to OUT, and drain_contact_open removes
       all of them at one level.
     - ``orgel-sizer cuts`` and its tests in pytest: every hop of every path of every branch (cascode drains to
       OUT or REF and to DUMP, main drains to both cascodes, main gates to VGF or REF) holds at least two cuts. A
       copy with one cut left on a path, and one with a path open, must fail.
     - Fixed. Every hop holds at least two cuts (four on the drops to OUT and DUMP). The fault
       drain_contact_open comes with the whole layout.

We rate case 1 high, because the error is three times the gain limit and lasts for tens of minutes in ordinary
use. Case 2 held for the first-look sizes by the plan's own figures, and does not bite at the start sizes of
dac_core.

Review of the built dac_core layout
===================================

A review of the built GDS of the first floorplan (two rows of nine columns, 29,057 um2) found three matching and
area defects and asked for a restructured generator. All four items are repairs of dac_core in the generator and
are described in "dac_core of the ambient DAC" (sections "Floorplan" to "Area").

.. list-table::
   :header-rows: 1
   :widths: 6 26 34 34

   * - Item
     - Defect
     - Fix and the test that shows it
     - Status
   * - 1
     - Met2 covered the channel of unit 0 by 18 %, falling to 2.3 % for unit 7, and 19.6 % for the reference, in
       the thermometer order.
     - Every row of main halves is crossed by the same twelve full-width met2 tracks, and the met3 lines keep to
       the gaps between the columns. ``orgel-sizer coverage`` and its tests fail when two branches differ by more
       than 1 % of channel area at any level, and on a copy with a met2 strip of 1.02 % over one unit.
     - Fixed. Every branch reads 0.00 % met1, 18.00 % met2 and 0.00 % met3.
   * - 2
     - No resistor dummies, so edge segments etched differently from inner ones, and the row ends saw different
       neighbours.
     - A dummy segment at each side of every resistor group, both terminals on VSS. Every row of main halves
       ends in a one-finger dummy at the same gap as the halves. pytest follows both terminals of every dummy
       segment to VSS and checks the equal gaps of every row.
     - Fixed. The extracted netlist holds 36 dummy segments with all terminals on VSS.
   * - 3
     - 29,057 um2 at 60 % fill, against 20,000 um2 for the whole block.
     - Three rows of six halves, pairs (r, c) and (2 - r, 5 - c), the reference as the centre pair, resistor
       groups under their halves, the 18 cascodes in one row. The build writes the area by part beside the GDS.
     - Fill met (78.0 %, 21,716 um2). The area row of the whole block stays open: the core alone is 1,716 um2
       over 20,000 um2 at the start sizes.
   * - 4
     - One assembly function of about 240 lines with unnamed numbers.
     - The floorplan and the drawing steps are functions of their own, the widths and spacings sit in one table,
       and a via, contact row, track set or line set that cannot fit stops the build with an error (pytest cases
       for each).
     - Done.


Third review (characterisation, layout and compliance of dac_core)
==================================================================

These are findings 17 to 20 of "Design review of the ambient DAC plan" (section "Third review"), made with decks
written apart from the project's own. Each fix belongs to the sizer and its verify step, except the replica
branch of finding 20, which belongs to the whole block.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - In the project
   * - 17
     - A Pelgrom fit over square devices cannot separate the length and width terms.
     - high
     - The nfet's VT mismatch carries a geometry factor in the kit, so the plain fit left 25 % residual at 8 x 8 um,
       and 16/1 and 1/16 um devices of equal area spread 0.88 mV and 0.95 to 0.98 mV against 0.908 mV from the fit.
     - Pairs of unequal W and L at equal area in the match step, and a model with a length and a width term.
     - Verify's bare-pair comparison at a non-square geometry, and the residual printed per geometry.
     - Built. The match step adds 16 x 1, 1 x 16, 4 x 1 and 1 x 4 um (and a 0.35 x 45.72 um resistor), 200 pairs
       each, and fits sigma = a / sqrt(W L) (1 + b_l / L)(1 + b_w / W). At seed 1 the nfet VT model is
       a = 3.109 mV um, b_l = 0.096 um, b_w = 0.272 um with 11.2 % residual (plain fit 23.9 %), and it gives
       0.866 and 0.994 mV for 16/1 and 1/16. ``orgel-sizer match`` prints every geometry's sigma with its
       model's deviation there, and verify holds the sized 56 x 8 um pair within 1.6 %
       ("Characterisation of the kit", section on matching, and "Sizing the dac_core units").
   * - 18
     - The tables hold one width.
     - medium
     - ID/W at W = 1 um was 23 % below the W = 10 um table, and 16 % below at W = 2 um.
     - A device narrower than 5 um has its bias confirmed by a direct operating point.
     - Verify's comparison of the narrowest sized device with its prediction.
     - Built. The narrowest sized device is the cascode (4 um fingers). Verify compares its VGS at tt, 27 C with a
       direct operating point of one unit: 0.6495 V predicted, 0.6505 V in ngspice. The unit current at the
       predicted VGF read 1.001 uA. No device of the units is narrower than 4 um a finger. The narrow devices of
       the whole block (filter elements and replica, drivers, decoder) were sized in direct ngspice runs of the
       block, not from the tables, and their currents were read from those operating points.
   * - 19
     - A pooled gamma understates the white noise.
     - medium
     - At W/L 10/2 and gm/ID 15 the pooled nfet gamma predicted 12 % less drain noise than ngspice gave.
     - The sizer interpolates gamma and KF from the per-point values near its operating point.
     - Verify's noise comparison of the sized unit.
     - Built. The noise prediction takes gamma, KF and EF from the noise step's fit points (linear in gm/ID and in
       log L). Verify held the units' noise within 0.6 % at tt, 27 C and 0.3 % at ff, 85 C.
   * - 20
     - VC at 0.8 V is too low for the cold slow corners.
     - high
     - The extracted start sizes read 2.04 % at ss, -20 C and 1.70 % at fs, -20 C.
     - VC from a replica of one unit that tracks corner and temperature.
     - The compliance bench of the whole block with its own VC branch at all 15 points, and the sizer's printed
       VC window.
     - Built on the schematic. VC comes from a replica branch (a half-scale replica unit on 9/10 of a mirrored
       replica current, 28 segments of 20 um of extra res_high_po, and a copy of the unit cascode as the diode).
       It puts VC between 0.965 V (ff, 85 C) and 1.140 V (ss, -20 C), and the compliance bench of the whole block read at most 0.734 % (ss, 85 C)
       over all 15 points on the schematic netlist, held by sign-off. The previous part's 20 segments gave
       0.679 %, and the 65 mV more VC that the noise row wanted (finding 21) cost the difference. The sizer's
       window of a fixed VC (1.06 V to 1.15 V) does not apply to a VC that tracks the units. The extracted level
       of the compliance row stays in signoff/pending until the whole block is laid out.


Findings of the filter design
=============================

The four findings below came up while the filter, the VC branch and the benches of the whole block were designed
in trial runs on edited copies of the netlist. None changes the plan's architecture, and no limit was
changed.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - In the project
   * - 21
     - Noise of the VC branch reaches the output through VGF.
     - high
     - With the filter of the previous part the noise bench read 404 pA at tt and 27 C, of which the PMOS mirror
       of the VC branch gave 254 pA (MPC) and 241 pA (MPB), and 94 pA with VGF held by a 1 uF capacitor. VC noise
       (about 110 uV over the band) reached VGF through the gate capacitance of the two replicas, whose gates were
       on VGF, and through the main devices' gate-drain capacitance, because every unit's drain follows VC through
       its cascode (130 fF a main device at ff, 27 C, with 0.15 V across it).
     - Replicas of the VC branch on IREF, VC raised by about 65 mV (42 fF), twenty MIM capacitors on VGF, and a
       PMOS mirror of long fingers (0.5/20 um) with low transconductance.
     - The noise row at all 15 points, and ``orgel-sizer noise-budget`` at the worst point.
     - Built on the schematic. The noise row's worst point is 111.4 pA at ff and 85 C, and the VC branch gives about 8 % of
       its power ("The ambient DAC", section "Noise").
   * - 22
     - At 85 C the junctions on VGF set the filter's resistance, and ngspice gives them no noise.
     - high
     - A junction at zero bias conducts Is / (n UT). In the kit's pfet model that conductance grows about 240
       times from 27 C to 85 C, and at 85 C the junctions of the chain's inner nodes and of the two drains on VGF
       (the element's and the switch's) to the IREF well set the filter's resistance. A chain of sixteen elements
       with a one-finger switch read 28.5 GOhm at ff and 85 C against a channel of about 0.76 TOhm. BSIM4's
       junction diodes in ngspice carry no noise source, so the noise bench counts none of it. A copy of the noise
       bench with a noise-only current of 4kT / 28.5 GOhm from VGF to IREF read 203 pA at ff and 85 C.
     - Four elements instead of sixteen (fewer inner nodes), a 0.42 um element on VGF, a two-finger switch with a
       shared drain, and 32 MIM capacitors instead of 20. The filter then reads 96 GOhm to 98 GOhm at 85 C.
     - The noise row in the sign-off simulation, which does not see it, and the estimate run, repeated on the
       final netlist with the filter bench's 96.2 GOhm.
     - Built as far as the schematic shows. The estimate run read 127.5 pA at ff and 85 C against the row's 150 pA
       (111.4 pA without the junction's noise). The share falls with the capacitance on VGF and the square root
       of the junctions' resistance, so the layout must keep the MIM capacitance and the drains on VGF as drawn
       here. The noise bench now adds the junctions' noise itself (finding 26), and the row reads 127.45 pA at ff
       and 85 C in sign-off.
   * - 23
     - A replica of another width does not set the element's current.
     - medium
     - The kit bins pfet_01v8 by width. At the same gate voltage a 16 um wide pfet carried 26 times less current
       per micrometre than a 1 um one (tt), and a 16-finger device of 1 um fingers differed from sixteen single
       devices by 6 % at ss and ff. The previous part's replica of 16 x 10/4 um gave the chain 51 GOhm to
       186 GOhm where the ratio gives 1.3 TOhm.
     - The replica is 128 separate devices of exactly the element's size.
     - A pytest case on the block's device list that fails on a copy with one replica device of another width.
     - Built. Below 85 C the filter bench reads 162 GOhm to 290 GOhm, between 0.77 and 0.96 of the channel's
       4 x 128 x UT / I_bias, the rest being the junctions and the narrow element on VGF.
   * - 24
     - The sign-off command's ngspice skips the models' parameter check.
     - medium
     - The sign-off run's .spiceinit sets ng_nomodcheck. The previous part's 1/16 um filter tap, a pfet of the
       1 um bin with L of 8 um or more, stops BSIM4's check at ss (Pclm = -0.0088), so our own runs of the dc
       bench at ss failed while sign-off ran it without a word.
     - The sizes reader refuses a pfet from 1.0 um up to 1.04 um of width longer than 5.5 um, the band where a grid
       of single pfets at ss failed the check (and any device narrower than 0.5 um longer than 18 um), and our
       own runner keeps the check on.
     - A sizes case just past each limit.
     - Built. No device of the block fails the check at any corner.


Fourth review (the sizer, the whole block at schematic level, and the plan of its layout)
=========================================================================================

These are findings 25 to 28 of "Design review of the ambient DAC plan" (section "Fourth review"), repaired with
items 1 to 4 of the repair that followed the review. Findings 29 to 36 concern the layout of the whole block and
are answered by the layout study and the parts that build it, not here.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - In the project
   * - 25
     - CI fails on a fresh machine's Python.
     - high
     - Under 3.13 two search candidates with VC unset as NaN compared unequal, because a 3.13 dataclass compares
       field by field, and test_screen_sample_spreads_over_the_search_order failed.
     - An unset VC is None. A candidate without VC compares equal to its copy, and asking it for sizes raises an
       error instead of writing NaN. The README states that the project supports 3.11 and 3.13.
     - tests/test_size.py (candidates without VC, equal and hashed alike, and refused as sizes), and ``.ci/run`` on
       a clean clone with an empty HOME under 3.13 (bare PATH) and under 3.11 (pyenv).
     - Fixed. ``.ci/run`` now also installs python3-venv where the interpreter lacks the venv module, and prints
       the interpreter it runs. The CI runs are given below the table.
   * - 26
     - The noise row leaves out the junctions on VGF.
     - high
     - ngspice's BSIM4 junctions carry no noise, and at ff and 85 C they set the filter (96 GOhm). The bench read
       111.4 pA, and about 127 pA with 4kTG of the conductance on VGF added.
     - The noise bench measures the conductance G on VGF in the same deck (the real part of the admittance that a
       probe current sees at 1 uHz) and sets a resistor of 1/G, which lies across a 0 V source in a loop of its
       own, so that a CCCS copies its noise current 4kTG onto VGF and adds no conductance there. It prints
       in_rms_pa with that noise in, the added part (in_added_pa) and G (g_vgf_ps). A G that is not a positive
       number ends the run with an error. G includes the pseudo-resistor, whose channel noise ngspice already
       models, so the added part is an upper bound.
     - The noise row in sign-off at all 15 points. tests/test_dynamic.py holds the added part against
       4kT/R |gm R / (1 + j 2 pi f R C)|^2 over the band on stand-ins (98 GOhm, 60 pF, 47 uS at 85 C read
       88.4885 pA against 88.4888 pA), with the conductance doubled (the figure rises when the filter's corner lies
       below the band and falls when it lies above, as the closed form says) and four stand-ins that must fail.
       tests/test_block_benches.py holds it on the block, with R, C and gm measured in the same deck.
     - Built. The worst point reads 127.45 pA at ff and 85 C (111.37 pA without the added part, of which the
       added part is 61.97 pA), and every point lies within the row. On the block the added part read 61.974 pA
       against 61.974 pA from the closed form at ff and 85 C (R = 96.28 GOhm, C = 59.30 pF, gm = 32.25 uS) and
       30.524 pA against 30.525 pA at tt and 27 C. The transconductance from VGF to the output is about 32 uS, not
       the plan's 47 uS. ``orgel-sizer noise-budget`` lists the added source as vgf_junctions (23.6 % of the power
       at ff and 85 C).
   * - 27
     - The design note splits the capacitance on VGF wrongly.
     - medium
     - The note gave 41 pF of MIM and 18 pF of gates. Each 30 x 30 um MIM is 1.818 pF at tt and 1.608 pF at ff, so
       the 32 give 58.2 pF and 51.5 pF, and the gates present about 7.5 pF.
     - The note gives the corrected split, and states the layout's limits from the noise row with the junctions'
       noise in.
     - Runs of the new noise bench and the filter bench on edited copies of the schematic netlist at ff and 85 C
       ("The ambient DAC", section "Limits for the layout").
     - Corrected. The row is reached at about 39.2 pF on VGF (not the review's 36 pF, which read 157 pA), or at
       2.68 times the 10.19 pS of the two drain junctions on VGF (27.4 pS in all). The junction conductance does
       not follow the drawn drain area (twice the area and perimeter gave 3.52 times the conductance), so the
       layout's limit is stated in pS, as the noise bench reads it.
   * - 28
     - verify holds a specification other than the ambient DAC's against the wrong core.
     - high
     - A 4-bit specification was sized for 16 units, but schematic, layout and verify built eight. verify swept
       0.3 V to 1.5 V whatever the specification said.
     - The generators keep the eight-unit dac_core and refuse anything else, naming the field. ``size``,
       ``size-benchmark`` and ``verify`` refuse a specification whose output.bits is not 3 or whose
       output.code_offset is not 1, before any search or run. sizes.toml carries core.units, and every reader of
       it (schematic, layout, verify, area, the core runs, mc) refuses a missing, garbled or other count. verify's
       compliance runs sweep the specification's compliance.low_v to compliance.high_v and take the change against
       its compliance.nominal_v, as the sizer's prediction does, and the specification must put the three voltages
       on the sweep's 10 mV grid.
     - tests/cases holds specifications of our own: 4 bits with a compliance range of 0.4 V to 1.2 V, no code
       offset, 3 bits with 0.4 V to 1.2 V, and garbled or off-grid fields. Tests in test_size, test_verify,
       test_schematic and test_layout check each refusal and its message, and test_simulate and test_compliance
       check that the deck sweeps the range it is given.
     - Fixed. verify on the 3-bit specification with 0.4 V to 1.2 V held all 14 predictions (compliance 0.1693 %
       predicted against 0.1615 % simulated at ss and 85 C, with ``dc VOUT 0.4 1.2 0.01`` in the deck), and on
       the 4-bit one it stopped with the output.bits message and made no run folder. A variable unit count through
       the generators is not built.

``.ci/run`` ran on two clean clones of main at commit e201cfa, each with an empty HOME and two cores of its own,
at the same time: under Python 3.13.5 (/usr/bin/python3, a PATH of the system's own directories without pyenv) in
32 min 49 s and under Python 3.11.7 (pyenv) in 32 min 38 s. Both exited 0 with ``SIGNOFF OPEN`` (only the rows
and parts of signoff/pending open). pytest passed 712 tests with one expected failure (the listed miss) in each,
in 11 min 15 s and 11 min 5 s, and the two runs wrote identical build/signoff/ambient_dac/spec/values.csv.

The other items of the same repair changed no design.

- Item 5, package by stage. The modules sit in src/orgel_sizer/char (characterise, table, match, pelgrom, noise,
  resistors, plots), sizer (spec, model, search, verify, benchmark, simulate), block (sizes, core, connectivity,
  schematic, decks, benches, montecarlo, noise_budget, compliance, steps, mismatch) and layout, over kit, spice,
  rawfile and tools. spice keeps the kit's model cards and the generic deck and result lines, and the deck parts
  of dac_core moved to block/decks. The corners of a limits file moved to kit, and mean, sigma and the
  command-line check of a positive count to tools, so that no module of char imports one of block. The CLI, the
  make targets and the fault patch follow the new paths, and tests/test_block.py is now tests/test_connectivity.py.
- Item 6, brief notes. "dac_core of the ambient DAC" went from 953 to 453 lines, "The ambient DAC" from 888 to
  464 (at the commit of this record) and "Characterisation of the kit" from 781 to 434. Each begins with the
  design, keeps its results in tables with the run that made them, and keeps the trial runs in short paragraphs.
  The table of the trial sizes is block.connectivity.TRIAL_SIZES (its test is
  test_committed_sizes_hold_the_trial_sizes), and no note says that a person chose or edited what trial runs set.
- Item 7, make targets build what they read. ``make verify`` depends on the characterisation, sizes.toml, the
  dac_core netlist and its GDS, and ``make test`` runs it as a prerequisite. On a fresh clone ``make size`` then
  ``make verify`` ran through (4 min 2 s on two cores, all 14 predictions within their limits). The signoff
  fault pelgrom_no_sqrt now rebuilds match.json in its patched copy, so the fit itself carries the bug, and
  verify there fails on six predictions.
- Item 8, a run that counts misses says so. ``orgel-sizer mc``, ``core-compliance`` and ``core-steps`` exit 1
  when a sample or point lies outside its row, after printing the whole report and writing the table, and every
  command exits 2 when the run fails, so a miss and a failure stay apart. ``core-mismatch`` compares nothing with
  a limit and keeps 0. Tests in test_benches, test_compliance and test_steps hold a case just inside and one just
  past each limit, in both orders where a worst is picked. With dnl tightened to 0.001 LSB in a copy of the
  limits, ``orgel-sizer mc --samples 2`` printed 2 of 2 samples outside and exited 1.


Fourth review, findings 29 to 36 (the layout study)
===================================================

These are findings 29 to 36 of "Design review of the ambient DAC plan" (section "Fourth review"), answered by the
layout study of the whole block ("The ambient DAC", section "Layout study"). The block itself is drawn in the
parts that follow, so a row whose covering run needs the built block says what stands in for it until then.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 25 20 15 15

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - In the project
   * - 29
     - dac_core's met3 keeps the MIM field off the core.
     - high
     - 30 vertical met3 lines over the core; no 30 x 30 um capm fits between them.
     - No capm is placed over dac_core. cap2m (met4 to met5) lies over it, and dac_core keeps its track plan.
     - ``orgel-sizer capm-check`` on every built GDS (dac_core: no capm).
     - Decided in the study. A new track plan in li1, met1 and met2 is not needed and was not costed, because the
       floorplan puts no capm over the core.
   * - 30
     - capm may not lie over device edges.
     - high
     - capm.10 is in neither sign-off deck; a capm over dac_core gave 475 markers in the kit's older deck.
     - Our own check, product code: ``orgel-sizer capm-check`` lists every edge of nwell, diff, tap, poly, li1 or
       met1 under a capm and fails on any. ``make test`` runs it on every GDS in build/gds.
     - tests/test_capm.py (an edge 5 nm inside fails and one on or 5 nm outside passes for each layer, an island
       fails, a plate reaching past passes, hierarchy, a missing, garbled or cut GDS fails). On a copy of dac_core
       with four capm boxes it found the same 408 merged edges as the kit's deck.
     - Built. dac_core: no capm. vgf_field: 4 capm, no edge under them. The check reads the drawing datatypes of
       li1 and met1 (67/20, 68/20); the kit's deck also reads their pin datatypes, which no built cell has today.
   * - 31
     - The schematic's MIM pins prevent the stack.
     - high
     - Both kinds took VGF on the top plate, so the shared met4 was VGF and VSS at once.
     - cap_mim_m3_2 takes VSS on c0 (top) and VGF on c1 (bottom); cap_mim_m3_1 keeps VGF on c0 and VSS on c1.
     - LVS of vgf_field in sign-off. With the old pin order LVS failed ("port VGF lacks 1 cap_mim_m3_2 top
       plate"), and with W = 29 um on the cap2m it failed on the area.
     - Built. The kit's model is a plain capacitor either way round, and the filter and noise benches read the
       same figures before and after the swap (59.3038 pF, 127.449 pA at ff, 85 C).
   * - 32
     - The kit's MIM cells cannot be stacked.
     - medium
     - The generator's bottom plate reaches 1.2 um past the capacitor to an end contact.
     - Our own stacked position and field (layout/mim.py, ``orgel-sizer mim-field``), a [[cell]] of the sign-off
       configuration (vgf_field, 2 x 2).
     - ``signoff run signoff/ambient_dac.toml --only drc,lvs,pex``: DRC clean in the kit's deck and Magic's rules,
       LVS 8 devices and 2 ports matched, extraction 659 fF of wiring. tests/test_mim.py.
     - Built. An aligned stack with the capm's via3 under the cap2m passed both decks, yet breaks cap2m.8 (via3 to
       cap2m 0.14 um), which neither deck checks. The field therefore sets each cap2m 0.48 um beside its capm's via3
       column, and a test holds it to cap2m.8. 2 x 2 is 66.6 x 61.12 um, the estimate exactly.
   * - 33
     - The area row has no margin on the plan's figures.
     - high
     - 19,964 um2 before the ring, latch-up taps and well gaps.
     - The whole block is estimated from modelled cells through the floorplan code (``orgel-sizer area
       --block``), with every overhead on its own line, and the filter's bias is redrawn in less area.
     - Modelled cells against Magic's (``orgel-sizer area-cells``, 0.000 % on 39 cells) and the estimate of
       vgf_field against its GDS. The whole block against its GDS waits for the block (part 3).
     - Decided in the study. Before it the estimate read 22,218.8 um2. The filter's bias was redrawn (eight mirror
       fingers into eight series sink devices, 64 replicas, 1,104 um2 of gate out), and the chosen outline reads
       19,762.5 um2, 237.5 um2 within the row, with the ring (375.7 um2), latch-up taps (329.8 um2), wells and
       their gaps (1,405.4 um2) on lines of their own. The block's wiring beyond the cell gaps is not modelled, so
       the margin is thin; the area row stays in signoff/pending until the built block is judged.
   * - 34
     - Gate tunnelling onto VGF is outside the kit's model.
     - medium
     - 13 fA onto VGF moves the gain by about 1 %.
     - The note bounds the gate current from BSIM4's tunnelling model after the paper it cites (no measured
       density for this oxide was in reach) with ten times margin, and places no thin-oxide capacitance on VGF.
     - ``orgel-sizer gate-leak --current-fa 14``, the dc bench at the five corners at 27 C and 85 C.
     - Bounded. The bound is 7.9 fA at 27 C and 13.2 fA at 85 C. 14 fA moved the gain by at most -1.57 % on the
       schematic before the study and -2.02 % on the chosen floorplan's netlist (ss, 27 C), whose halved filter
       bias doubles the filter's resistance at 27 C; at the 27 C bound (8 fA) it moved by at most -1.13 % (fs, 27 C). A MOS capacitor on VGF leaks about 25 times more
       per area, and only about 21 um2 of it would fit under the 1 % point, so none is used. No measured density
       for this oxide was found; the figure rests on a model with default coefficients.
   * - 35
     - A shared drain on VGF must keep the switch's drive.
     - medium
     - A 0.42/0.15 um switch left power-up at -75.7 %.
     - The last element at 2/4 um shares its drain with one 2/0.15 um switch finger, ad and pd split as Magic
       extracts them.
     - The noise row at ff and 85 C in ``make study``; the power-up, temperature-step, gain and noise rows over the 15
       points on the chosen floorplan's netlist; the extracted split waits for the built block (part 4).
     - Decided and in the schematic. The conductance on VGF falls from 10.39 pS to 3.89 pS (5.01 pS with the chosen
       bias). On the chosen floorplan's schematic power-up read +0.0067 % at worst (ff, 85 C) and noise 131.35 pA
       (``orgel-sizer study --variants schematic`` at ff87af7). A two-pfet stripe drawn in Magic extracted ad 0.29 um2
       and pd 2.29 um on each device, the split the schematic uses.
   * - 36
     - The number of cap2m positions depends on the outline.
     - medium
     - 20, 16 or 12 positions over 20,000 um2, by outline and inset.
     - The floorplan code chooses the outline with the most positions within the row and reports the strips.
     - ``orgel-sizer area --block``; tests/test_floorplan.py.
     - Decided. The chosen outline is 158.99 x 124.30 um with 5 x 4 positions (32.2 pF at ff). Its strips are 4.5 um
       and 0.7 um wide, so no strip capacitors are drawn. A 20-position outline with the ten-finger bias would not
       fit the row, which is why the bias has eight fingers.


Findings on the block note after the layout study
=================================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Fix
     - Run
   * - The filter paragraph described the former schematic; FAST_START's hold ignored a late IREF.
     - Rewritten from the netlist; the hold counts from the later of IREF and OUT.
     - Power-up bench copy, sf, -20 C: IREF 0.4 ms late read -15.0 %.
