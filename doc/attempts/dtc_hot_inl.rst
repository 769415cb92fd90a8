DTC linearity when hot
======================

The loop never uses the whole DTC. At 900 MHz the codes run from 0 to 2g, where g is one VCO period in DTC steps, so the top code is about 104 at ss, 156 at tt and 227 at ff. The row ``dtc_used_inl`` takes the peak deviation over those codes from their own least-squares line, because the sign-LMS sets the slope and the loop takes up any offset. The step is the bench's own, from codes 0 and 255, as the presets take it. The design of ``doc/attempts/dtc_inl.rst`` (attempt 3) gave these figures.

.. list-table:: Starting point, INL over the used codes
   :header-rows: 1

   * - Run
     - Top code
     - INL used (ps)
     - INL, all codes (ps)
   * - tt, 25 C
     - 153
     - 3.37
     - 4.44
   * - tt, 125 C
     - 156
     - 8.95
     - 10.35
   * - ss (125 C)
     - 104
     - 10.22
     - 12.32
   * - ff (−40 C)
     - 224
     - 2.16
     - 1.94
   * - ff, 125 C
     - 219
     - 7.78
     - 8.19
   * - ff, 1.71 V, 125 C
     - 194
     - 6.98
     - 7.47

The tt 125 C and ss rows are full ``signoff sim signoff/clamod.toml dtc --samples 0`` runs. The others are scratch runs of ``benches/dtc.sp`` on signoff's own corner header with the DTC netlist replaced, on 32 codes (0 to 15, the multiples of 16 and 255). The scratch runs rebuild all 256 codes as d(16h + l) = d(16h) + d(l) − d(0), which holds because nodes 1 to 5 carry only bits 7 to 4 and node 6 only bits 3 to 0. On the two full runs the rebuilt table gave 10.23 and 8.91 ps against 10.22 and 8.95, so the scratch figures below are good to about 0.1 ps.

The error over the used codes is mostly one step. Going from code 15 to 16 at ss, where bits 3 to 0 drop off node 6 and bit 4 puts three units on each of nodes 1 to 5, the delay grew 9.4 ps less than one LSB. Later steps of bit 4, on top of other bits, were close to their weight. A node's first units are charged at its fastest ramp, and there the switch on-resistance takes the largest share of each unit. The switch is an NMOS with its gate at vdd, so its on-resistance follows the mobility and grows by about half from 25 to 125 C, while the PMOS load driver runs at low overdrive and slows much less.

A deck of one stage (driver, one node with 5 fixed units and 0 to 48 switched units behind one switch, and the next stage's inverters) separates the two shapes. With a switch four times stronger the delay per unit fell steadily from the first units to the last by 4.2% at both tt and ss, which is the concave bow of the node and its sensing inverter. It hardly moves with the corner. The switch adds the opposite, convex curvature at light load, and with the committed 0.42 um at L = 0.3 a unit the two balanced at tt and 25 C but not when hot.

Attempt 1: stronger switches
----------------------------

Doubling the switch width to 0.84 um a unit, or halving its length to 0.15 um, removed the first-step loss at ss.

.. list-table:: Attempt 1, scratch runs, INL in ps
   :header-rows: 1

   * - Change
     - Run
     - Range (ns)
     - INL used
     - INL, all codes
   * - switch L = 0.15
     - ss
     - 5.525
     - 2.95
     - 11.59
   * - switch 0.84 um a unit
     - ss
     - 5.248
     - 1.88
     - 10.44
   * -
     - tt, 125 C
     - 3.467
     - 2.28
     - 4.43
   * -
     - tt, 25 C
     - 3.539
     - 5.09
     - 7.87
   * -
     - ff
     - 2.392
     - 2.18
     - 2.88
   * -
     - ff, 125 C
     - 2.455
     - 1.99
     - 1.78

Outcome: not adopted. Without the switch's curvature the concave bow shows whole at tt and 25 C (5.09 ps used, 7.87 ps over all codes), so ``dtc_inl`` would get worse. The wider switch also has a larger drain junction, which loads every node through the off units and cut the ff range to 2.39 ns.

Attempt 2: long load drivers
----------------------------

A driver at L = 0.3 (4.4/2.2 um, which gives about the old current) has a flatter output characteristic than one at 0.15 um, and the earlier attempts had seen it flatten the bow.

.. list-table:: Attempt 2, scratch runs, INL in ps
   :header-rows: 1

   * - Change
     - Run
     - Range (ns)
     - INL used
     - INL, all codes
   * - drivers 4.4/2.2 at L = 0.3
     - tt, 25 C
     - 3.678
     - 5.14
     - 4.42
   * -
     - ss
     - 5.172
     - 13.57
     - 20.33
   * - and switches 0.84 um a unit
     - tt, 25 C
     - 3.504
     - 3.79
     - 6.57
   * -
     - ss
     - 4.974
     - 2.15
     - 8.35

Outcome: not adopted. With the old switches the long driver makes the first steps at ss still shorter, and with strong switches the bow at tt stays (6.57 ps over all codes). In the one-stage deck the long driver had the same 4% of concave bow as the short one. A 4/2 um driver at L = 0.3 was also too slow at ss, where the falling output left after the 12 ns window.

Attempt 3: poly resistance in series with each unit
---------------------------------------------------

The curvature that balanced the bow at tt came from a series resistance of about the switch's on-resistance at 25 C, 2 to 2.5 kohm a unit. We now take most of it from a res_high_po resistor between each group's bottom plates and its switch, whose value moves by less than 5% from 25 to 125 C, and make the switch itself strong (0.84 um a unit at L = 0.15), so that its own drift is a small share. Each group's resistor is the 0.35 um wide unit repeated once per MIM unit (mult), which keeps the resistance of every group at exactly its unit's value divided by its unit count. The switches have two fingers of 0.42 um a unit, so their drain junction is no larger than that of the old one-finger switches. In the one-stage deck, an ideal 2.5 kohm a unit behind a switch four times stronger than before left at most 0.6 ps of deviation a stage at tt, tt 125 C, ss and ff, against 2.3 ps at ss before.

.. list-table:: Attempt 3, scratch runs, INL in ps
   :header-rows: 1

   * - Resistor, switch
     - Run
     - Range (ns)
     - INL used
     - INL, all codes
   * - L = 1.5, one finger
     - tt, 25 C
     - 3.434
     - 2.17
     - 2.09
   * -
     - tt, 125 C
     - 3.370
     - 3.83
     - 4.02
   * -
     - ss
     - 5.101
     - 3.72
     - 4.19
   * -
     - ff
     - 2.322
     - 3.16
     - 3.16
   * - L = 1.0, two fingers
     - tt, 25 C
     - 3.553
     - 1.15
     - 3.95
   * -
     - tt, 125 C
     - 3.490
     - 2.52
     - 2.60
   * -
     - ss
     - 5.274
     - 2.77
     - 6.95
   * -
     - ff
     - 2.402
     - 2.13
     - 1.98
   * -
     - ff, 125 C
     - 2.476
     - 2.76
     - 2.65
   * - L = 1.25, two fingers
     - tt, 25 C
     - 3.543
     - 1.53
     - 3.36
   * -
     - tt, 125 C
     - 3.480
     - 3.53
     - 3.10
   * -
     - ss
     - 5.259
     - 3.34
     - 6.24
   * -
     - ff
     - 2.396
     - 3.12
     - 3.05
   * -
     - ff, 125 C
     - 2.468
     - 3.71
     - 3.66

A longer resistor trades the hot corners against the bow over all codes at tt, which is what ``dtc_inl`` judges. With one finger the ff range fell to 2.32 ns, which left almost nothing above the 2.3 ns row, and two fingers brought it back to 2.40 ns. We took L = 1.25 um (2.45 kohm at tt, 2.82 at ss with the high resistor corner, 2.13 at ff), the middle of the three, because it keeps at least 1.2 ps below the 5 ps limit at every run and improves the nominal INL over all codes at tt from 4.44 to 3.36 ps.

The signoff runs of the adopted design are in the table of the datasheet's DTC section. A stage with all its units on adds 1.497 ns at ss (1.492 before), inside the 1.5 ns of the plan, measured from one loaded node's crossing of vdd/2 to the next in a scratch run at code 255. The DTC keeps 76 MOSFETs and 285 MIM units, and adds 24 res_high_po instances, one a switch group, which hold 255 resistor units by mult (every switched unit, none for the 30 fixed units).
