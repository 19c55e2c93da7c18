=============
Design review
=============

We track here every finding against the plan of the ambient DAC ("Ambient-light cancellation DAC and its sizer"),
the fix that the plan now carries, and the test or run that must show the fix works. A finding is closed only when
that test or run exists in the project and passes.

At present the project contains only dac_core, which holds the eight steered units and the reference branch. The
decoder, the cascode drivers, the gate-line filter, the FAST_START switch, the benches of the whole block and the
sizer are not built yet. None of the tests or runs named below exists yet, and every row says what it is waiting
for.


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
     - Not built yet. The steering by two cascodes is already in dac_core, but the run needs the decoder, the
       filter and the settling bench of the whole DAC.
   * - 2
     - The settling bench judges a step against its own last sample.
     - high
     - The run of finding 1 counted as settled after about 1 us although it stayed 2 LSB away from the right
       current.
     - The bench takes its target from an operating point at the new code in the same deck and measures settling
       against that DC current.
     - The settling bench, checked once against a fixed final value written into the deck.
     - Not built yet. It needs the settling bench of the whole DAC.
   * - 3
     - The cascode drivers invert the code.
     - high
     - Tk is high for every code of at least k, and an inverter pulled the output cascode gate of unit k to VSS
       whenever Tk was high. Code 7 then sank 1 uA and code 0 sank 8 uA, a gain error of -87.5 %.
     - Tk drives the output cascode gate to VC and the dump cascode gate to VSS.
     - The dc bench on the schematic of the whole DAC, where code 7 must sink 8 uA.
     - Not built yet. The decoder and the drivers do not exist, and dac_core takes ON1 to ON7 and OFF1 to OFF7 as
       ports.
   * - 4
     - The driver PMOS is too weak at ss and -20 C.
     - medium
     - A 0.42/0.15 driver PMOS with its n-well on VDD saw 0.91 V of back bias at VC = 0.80 V. A full-scale step
       needed 22.9 us to reach 7.5 uA.
     - Every driver PMOS is placed in an n-well of its own tied to VC and is sized at ss and -20 C. The same step
       then took 1.9 us.
     - The settling bench at ss and -20 C.
     - Not built yet. It needs the drivers and the settling bench of the whole DAC.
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
     - Not built yet. It needs the settling bench and the virtual-ground model of the load.
   * - 6
     - ngspice gives the body of res_xhigh_po no thermal noise.
     - high
     - At 85 C a 128 kOhm res_xhigh_po showed 1.6e-14 A/rtHz, where 4kT/R gives 3.9e-13 A/rtHz. With the missing
       noise added, the first-look units alone came to 155 pA, above the 150 pA row.
     - The units are degenerated with res_high_po, whose model carries the full 4kT/R.
     - A .noise run of a single res_high_po compared with 4kT/R, and a note on res_xhigh_po in the list of known
       model limits.
     - Not built yet. dac_core already uses res_high_po_0p35, but the noise run belongs to the noise step of the
       sizer, which does not exist.
   * - 7
     - Noise, compliance and area do not close with a 40/16 main device.
     - high
     - At 85 C no resistor drop met both the noise share of the units (ff, low passives) and the 1 % compliance
       (ss, high passives). An 80/16 device left a window of 15 mV, and 160/16 overflowed the area.
     - The sizer holds noise (ff, low passives, 85 C), compliance (ss, high passives, -20 C) and area in a single
       search. The units get 75 % of the noise power, and the filter capacitance comes from the main device gates
       and from MIM above the array.
     - The report of the sizer for these three figures at its chosen point, each checked against an ngspice run.
     - Not built yet. The sizer does not exist, and dac_core carries start sizes (80/16 and 40/2) until it does.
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
     - Not built yet. The filter and the FAST_START switch do not exist, and neither do the dc bench or the
       power-up run.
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
     - Every unit reaches OUT through a single via stack, and the fault removes that stack.
     - The faulty copy simulated at tt, which must read close to -12.5 %.
     - Not built yet. dac_core already draws one via1 from each output cascode's drain strap to OUT, and a copy
       with the via of unit 3 deleted failed the LVS match of ``signoff extract`` (one net held that cascode's
       drain apart from OUT). The simulation of the faulty copy needs the whole layout and the dc bench.
   * - 11
     - The Pelgrom bug can hide inside the fit.
     - medium
     - With the square root dropped, a fit over 1 to 256 um2 in log space returned four times the true coefficient.
       The prediction then agreed exactly at 16 um2 and came out 28 % low at 640 um2 with degeneration, which is
       inside the 30 % tolerance.
     - Verify compares bare pairs without degeneration at both ends of the fitted range as well as the sized unit,
       and fails when the residual of the fit exceeds 15 %.
     - The patch pelgrom_no_sqrt applied to a copy must make verify fail.
     - Not built yet. The matching fit, verify and the patch do not exist.


Cases from a second review
==========================

A second review of the plan was filed as an issue. Its cases were found by reading the plan only, and neither that
review nor the project has simulated them.

The static part of case 1 was run once on the extracted dac_core (``build/extracted/dac_core.spice``) at tt in a
scratch deck that holds the same sources as ``orgel-sizer core-steps`` at code 7. Settled at 10 C, REF (and with
it VGF) sits at 0.74523 V, and settled at 30 C at 0.73113 V, so the reference gate moves by -0.70 mV/K. With the
circuit at 30 C and VGF held at its 10 C value, I(OUT) reads 8.425 uA against 8.002 uA settled, a full-scale error
of +5.3 %. A 1.07 mV step of VGF at 30 C moves I(OUT) by 32 nA, so the transconductance from VGF to the output is
about 30 uS, lower than the 47 uS of the case because the units are degenerated more strongly. The case therefore
holds for the start sizes, with +5.3 % instead of 9 %, against the 3 % limit. How long the error lasts depends on
the filter, which does not exist yet, so the recovery has not been simulated.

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
     - A bench that starts VGF at the value of another temperature and shows the gain recovering within the 3 %
       limit.
     - Not built yet, because the filter does not exist in the project. The rule (the filter must track
       temperature, or a bench that starts VGF at the value of another temperature must show the gain recovering
       within the 3 % limit) is carried in the descriptions of the pending rows for the schematic of the whole DAC
       and for the gain_error row.

We rate case 1 high, because the error is three times the gain limit and lasts for tens of minutes in ordinary
use.
