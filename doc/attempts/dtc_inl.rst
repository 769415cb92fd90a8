DTC linearity under mismatch
============================

The DTC is a chain of inverters in which every loaded node is charged by a 2/1 um driver through binary groups of 1.5 x 1.5 um MIM units, each group switched at its bottom plate by one NMOS of 0.42 um per unit. The row ``dtc_inl`` asks for at most 5 ps of deviation from the best straight line at each of five mismatch samples at tt. The committed design put a quarter of bits 7 and 6 on each of nodes 1 to 4, bit 5 on node 5 and bits 4 to 0 on node 6. It gave 3.54 ps nominal at tt and 10.86, 4.08, 10.12, 8.14 and 12.43 ps at the five samples. The errors sat at codes 32, 64, 128 and 192, because bit 5 and the group of bits 4 to 0 each took the whole gain error of one node (driver current and the trip point of the next inverter), while bits 7 and 6 averaged over four nodes.

The idea behind every attempt below is that a gain error of a node does no harm when every bit has the same share of its units on that node. Then each node's error scales all bits alike, and a pure gain error is trimmed by the loop's sign-LMS. Only the bits that cannot be split in that proportion keep a mismatch term, and the smaller they are, the smaller it is.

In all attempts, figures marked "scratch" come from ``benches/dtc.sp`` run with plain ngspice in ``/tmp`` on signoff's own corner headers, cells file and ``.spiceinit`` (copied from a ``signoff sim`` run folder) with only the ``dtc`` subcircuit replaced, and ``clamod/dtc_measure.py`` on the result. "Subset" runs are the same deck limited to 32 codes (0 to 16, the multiples of 16, and 255), with the line fitted to those codes, which reads about 1 ps below the full INL.

Attempt 1: eight equal nodes
----------------------------

A first trial spread bits 7 to 3 evenly over eight nodes and put bits 2 to 0 on a ninth, in a scratch run only. On 14 codes at seed 1 the group boundaries moved at most 1.7 ps from their nominal values, so the mismatch term was nearly gone. The nominal boundaries were 3 to 7 ps off the line, and the trial was not run at the other corners or samples. With the committed stage and switch style it needs nine stages and 43 switches, about 120 MOSFETs against the 70 of the committed DTC, which the loop deck's budget of 700 cannot take. It was not adopted.

Attempt 2: one fifth of bits 7 to 4 on each of five nodes
---------------------------------------------------------

A stage may add at most 1.5 ns at ss, and at that corner a node with 48 switched units and 4 fixed ones adds 1.469 ns, so 240 units need five nodes. Bits 7 to 4 were split as evenly as whole units allow, and bits 3 to 0 went on a sixth node.

.. list-table:: Units on each node
   :header-rows: 1

   * - Node
     - Bit 7
     - Bit 6
     - Bit 5
     - Bit 4
     - Bits 3 to 0
   * - 1 to 3
     - 26
     - 13
     - 6
     - 3
     -
   * - 4
     - 25
     - 13
     - 7
     - 3
     -
   * - 5
     - 25
     - 12
     - 7
     - 4
     -
   * - 6
     -
     -
     -
     -
     - 8, 4, 2, 1

No bit is more than 0.8 units away from its exact fifth, so the residual mismatch term of bits 7 to 4 is about 0.02 LSB. The 15 units of bits 3 to 0 keep the gain error of node 6, which shows as a sawtooth of period 16.

The first stage lost its trip-point inverter and the small inverter after it, because div_clk already arrives with a sharp edge. That saves 4 MOSFETs. The 24 switches (against 14) and the extra stage bring the DTC from 70 to 76 MOSFETs, and it holds 279 MIMs as before.

.. list-table:: Attempt 2, scratch runs of all 256 codes
   :header-rows: 1

   * - Run
     - Range (ns)
     - LSB (ps)
     - INL (ps)
   * - tt
     - 3.724
     - 14.62
     - 4.76
   * - ss
     - 5.477
     - 21.55
     - 13.03
   * - ff
     - 2.534
     - 9.95
     - 1.90
   * - tt, samples 1 to 5
     - 3.696 to 3.741
     -
     - 5.59, 5.92, 6.75, 4.09, 4.65

Every run was monotonic and passed the falling edge. The group boundaries no longer stand out. What is left at tt is a smooth concave bow of about 4 ps, shared by all samples, and node 6's sawtooth, which reached 2.6 ps at sample 3 (bits 3 to 0 about 2.3% heavier than the rest). At ss the nominal INL rose from 5.78 to 13.03 ps. Each node now steps by three or four units at its lightest load, where the switch on-resistance takes the largest share of each unit, and at ss that loss is larger, so the first bit 4 step came out about 0.65 LSB short. The committed arrangement hid this because its top nodes only stepped by 16 units.

Outcome: the worst sample fell from 12.43 to 6.75 ps, still above 5 ps.

Attempt 3: linearizing the loaded node
--------------------------------------

With the mismatch term mostly gone, the remaining error is the shape of a single node's delay against its load, which is concave over most of the range and convex over the first few units (the switch resistance). We tried to flatten it with the sizes alone, in subset runs at tt and ss, keeping the arrangement of attempt 2.

.. list-table:: Subset runs, INL in ps
   :header-rows: 1

   * - Change from attempt 2
     - tt
     - ss
     - Seen
   * - none
     - 3.80
     - 10.34
     - reference
   * - 5 fixed units a node
     - 3.21
     - 9.69
     - less bow, adopted
   * - 5 fixed units, switch L = 0.25
     - 4.41
     - 5.81
     - smaller first-step loss, larger bow
   * - 5 fixed units, switch L = 0.35 or 0.4
     - 3.86, 5.46
     -
     - bow gone at 0.4, first-step loss doubled
   * - 5 fixed units, drivers 4.4/2.2 at L = 0.3
     - 4.34
     -
     - bow nearly gone, first-step loss larger
   * - 5 fixed units, long drivers, switch L = 0.15
     - 5.95
     - 7.66
     - no first-step loss, twice the bow
   * - 5 fixed units, only node 6's driver long
     - 3.84
     - 19.34
     - long and short drivers track 5% apart at ss
   * - trip-point inverter 6/3 or 18/9
     - 5.61, 3.44
     -
     - smaller is worse, larger costs stage delay
   * - faster chain (1.5/0.75 and 6/3)
     - 5.01
     -
     - more bow
   * - 5 fixed units, bits 4 and 5 switched at L = 0.15
     - 8.03
     -
     - bits 4 and 5 heavier than 6 and 7
   * - bits 7 to 5 spread, bits 4 to 0 on node 6, 7 fixed units
     - 2.94
     - fails
     - out falls after the 12 ns window at ss, and 31 units return to one node
   * - 5 fixed units, output buffer of two inverters (72 MOSFETs)
     - 3.72
     -
     - node 6 becomes 1.4% heavier

Five fixed units on every node was the one change that helped at both corners. It adds 22 ps to each stage at ss, where a stage with all its units on now adds 1.492 ns, just inside 1.5 ns. The DTC keeps 76 MOSFETs and holds 285 MIMs.

.. list-table:: Attempt 3, all 256 codes
   :header-rows: 1

   * - Run
     - Range (ns)
     - LSB (ps)
     - Code 0 (ns)
     - Code 255 (ns)
     - INL (ps)
   * - tt
     - 3.720
     - 14.61
     - 2.169
     - 5.889
     - 4.32
   * - ss
     - 5.470
     - 21.52
     - 2.812
     - 8.283
     - 12.32
   * - ff
     - 2.532
     - 9.94
     - 1.680
     - 4.212
     - 1.97
   * - tt, sample 1
     - 3.717
     - 14.58
     - 2.163
     - 5.880
     - 6.43
   * - tt, sample 2
     - 3.725
     - 14.63
     - 2.165
     - 5.890
     - 3.98
   * - tt, sample 3
     - 3.706
     - 14.54
     - 2.164
     - 5.869
     - 5.24
   * - tt, sample 4
     - 3.740
     - 14.68
     - 2.181
     - 5.921
     - 3.99
   * - tt, sample 5
     - 3.742
     - 14.70
     - 2.174
     - 5.916
     - 3.99

These figures come from ``signoff sim signoff/clamod.toml dtc -j 3 --out build/signoff/dtcinl`` on the design now in ``xschem/dtc.sch``, and the scratch runs of the same netlist gave the same numbers. Every run was monotonic and passed the falling edge (no failed measure), and the fall range was 1.95 to 4.55 ns. The bow is smaller than in attempt 2, but node 6's sawtooth still decides the worst sample: at sample 1, bits 3 to 0 came out 2.6% heavier than bits 7 to 4 and the INL reached 6.43 ps at code 242.

Outcome: the design replaces the committed one, because it meets ``dtc_range`` at tt, ss and ff, is monotonic, and its worst sample (6.43 ps) is half the committed design's 12.43 ps. ``dtc_inl`` is still unmet at samples 1 and 3. The nominal INL at ss is worse than before (12.32 against 5.78 ps), which the row does not judge but the jitter budget at ss will feel. The next steps we see are a better matched node 6 (a larger driver with correspondingly larger units, which must track the other nodes across corners) and a switch length between 0.25 and 0.3 to trade the tt bow against the ss first-step loss.
