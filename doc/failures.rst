Design failures
===============

Each entry is a circuit or piece of logic that did not work the first time, with what caused it and what fixed it.

clamod_mash
-----------

The first Icarus run read x on p and code in every cycle, although the logic was right. The testbench declared ``rst_n`` with an initial value of 0, so it never fell and the asynchronous reset never fired. The testbench now starts ``rst_n`` unknown and drives it to 0 at 1 ns, which is an edge the reset sees. Benches of the other modules will need the same start.

outbuf
------

The first outbuf bench lost its fall time in a scratch run at ss, 125 C and 1.62 V. Both ends of the 10-90% measure started at a fixed 20 ns, and at that supply the output was already partway down at 20 ns, so the 10% point was found on that edge and the 90% point on the next one, which gave a negative time. The bench now starts the fall measure at the measured output rise and the rise measure at the measured output fall, so both ends always land on the same edge.

divider
-------

The first full divider bench at tt reported modulus 16 as not counted, although every interval it checked was right. The SR latch in ``retime_ff`` powers up set, so div_clk gives one runt pulse in the first 5 ns, and together with the three edges that the check skips this advanced the bench's word ring past both 16s at its start. The ring now opens with six words of 20, which only the start-up consumes. The loop bench will see the same runt edge at power-up, so the logic should be held in reset for the first few div_clk cycles.

bias
----

The first start-up circuit left the beta multiplier stuck at 0.16 uA at ss and -40 C. Its sense transistor had its gate on nb, and at that corner nb never rose above the NMOS threshold, so the kick device stayed on and held pb and nb together at a second operating point. The start-up now senses a PMOS copy of the bias current against a weak pull-down and kicks current into nb from vdd, so the kick turns off only once the loop carries current. The bench is run at the crossings as well.

cp
--

In the first pump the replica amplifier compared its node with vctrl. With hold asserted the dummy node is tied to vctrl, so a rise in vbn pulled vctrl down through the main down source, which widened the amplifier's error and raised vbn further. vctrl ran down to 0.12 V in 50 ns. The amplifier now compares with the buffer's input (vctrl in normal operation, vhold in hold), which takes the main branch out of the replica loop.

cp
--

The first hold took 1.7 us to bring vctrl within 10 mV of vhold at tt. Only the n half of the dummy buffer works at 0.85 V, and with its 20 uA tail and a 1 kohm hold switch the output resistance came to about 2.7 kohm against the filter's 34 uA starting current. The buffer now gets an extra 160 uA tail and a wider n pair while hold is high, and the hold switch is a single 16 um NMOS, which brought the output resistance under 1 kohm.

cp
--

The first bleed DAC gave +0.13% and -0.53% of Icp at tt instead of +-0.3%. The sign switch for sourcing was a PMOS whose source sat at about 0.8 V, below the PMOS threshold, so it starved the mirror. It is now an NMOS driven from an inverted bleed4. The scaled reference device also tracked Icp poorly across corners because a narrow mirror device in a different inversion level moves differently from the 5 um fingers it copies, so it is sized for at least 0.3% at ss and reads up to 0.5% at ff.
