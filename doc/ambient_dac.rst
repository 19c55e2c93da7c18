===============
The ambient DAC
===============

ambient_dac is the 3-bit ambient-light cancellation DAC of the PPG read channel. It sinks (code + 1) x IREF
at OUT, so codes 0 to 7 give 1 to 8 uA with the 1 uA reference. The block contains dac_core (the eight steered
units and the reference branch, described in "dac_core of the ambient DAC"), and around it the decoder, the
fourteen cascode-gate drivers, the branch that derives the cascode bias VC from IREF, the gate-line filter from
the reference gate to VGF, and the FAST_START switch. Every device is an nfet_01v8, pfet_01v8,
res_high_po_0p35 or cap_mim_m3_1 of the kit, drawn by us. No standard cell of the kit is used.

The schematic design/ambient_dac/ambient_dac.sch and the symbols ambient_dac.sym and dac_core.sym are written by
``orgel-sizer schematic`` from design/ambient_dac/sizes.toml, and xschem netlists them into
build/netlist/ambient_dac.spice. The whole block is not laid out yet, so every row below is judged on that
netlist.


Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Description
   * - IREF
     - in
     - 1 uA reference, sourced into the pin. Inside the block this net is the reference gate (REF of dac_core).
   * - OUT
     - out
     - Sinks (code + 1) x IREF, compliant from 0.3 V to 1.5 V.
   * - B0, B1, B2
     - in
     - Binary code, 1.8 V CMOS, B2 the most significant bit.
   * - FAST_START
     - in
     - Closes the switch across the filter element while high. Held high from power-up until at least 1 ms after
       OUT is first inside 0.3 V to 1.5 V, and low in operation.
   * - VDD
     - supply
     - 1.8 V. It also takes the dumped current of the units that are steered away from OUT.
   * - VSS
     - supply
     - Ground and substrate.


Circuit
=======

Decoder and drivers
-------------------

The decoder is static CMOS on VDD and forms the complement of each thermometer line first (NT1 to NT7, low when
the code is k or more), then Tk with an inverter. NT1 is a three-input NOR, NT2 a two-input NOR, NT3 an AOI21
(not (B2 + B1 B0)), NT4 an inverter of B2, NT5 an OAI21 (not (B2 (B1 + B0))), NT6 and NT7 NAND gates.

Each unit k of 1 to 7 has two drivers supplied from VC and VSS. The driver of the output cascode gate ONk
inverts NTk, so ONk is at VC exactly when Tk is 1. The driver of the dump cascode gate OFFk inverts Tk, so OFFk
is at VC when Tk is 0 and at VSS when Tk is 1. The PMOS of every driver has its n-well on VC. A driver pulls up
through a short 1 um PMOS and pulls down through a 0.42/2 um NMOS, so the gate that turns on rises before the
other one falls and the main device's drain is never left without a path (make before break).

VC branch
---------

VC is set by a replica of a unit carrying a little less than its own saturation current, so it follows corner
and temperature as the units do.

- A PMOS mirror on VDD takes its input from a half-scale replica of a unit (two main-device fingers of 14/8 um
  with its gate on VGF and a 32-segment res_high_po source resistor), and delivers 9/10 of that current into VC.
- VC is the gate and drain of a diode-connected copy of the unit cascode (2 x 4/1 um). Below it sit 20 segments
  of 20 um of res_high_po (about 0.1 V) and a second half-scale replica, whose main device then runs just
  inside triode.
- Two nfet capacitors of 25/20 um (about 8 pF) hold VC while the drivers charge the cascode gates at a code
  step.

Gate-line filter and FAST_START
-------------------------------

The filter element is a chain of sixteen pfets of 1/4 um in series from IREF (the reference gate) to VGF, each
in the n-well tied to IREF. Their gates sit on VPB, the gate of a replica of 16 x 10/4 um with its source and
well on IREF, which carries about 50 pA. That current comes from a tap of 1/16 um on the PMOS mirror gate and an
NMOS mirror of 8 x 10/4 um into 1/16 um. Because the elements and the replica have the same length, the
element current is a fixed fraction of the replica current, and the chain's resistance is about n UT over that
current at every temperature.

The switch across the chain is one pfet of 2/0.15 um in the same well, with its gate on the output of an
inverter of FAST_START on VDD. Four cap_mim_m3_1 of 25 x 25 um on VGF add to the main devices' gate capacitance.

Every diffusion on VGF belongs to a pfet in the IREF well (the last filter element and the switch), so no
junction on VGF faces a rail.


Sizes
=====
