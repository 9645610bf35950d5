Supply ramp
===========

The IP has no power-on reset, and EN may be tied to the supply, so the
devices must hold their 2.0 V while VDD rises. The VDD bond rings with the
79 pF decap and the other capacitance on VDD, and a fast ramp overshoots.
The ramp bench (``benches/ramp.sp``) ramps the supply linearly from 0 to VDD
in ``rise_time`` with EN following it and no input, and reads every device
of the stress list on a 4 ps grid from the start of the ramp to 200 ns after
it. The bias of M1 is still rising through Rb at the end of that window,
so only the peaks above 1.5 V, which the rails set, must agree between the
two halves of its last 40 ns.

The fastest ramps fail at ff_cold, where the supply is highest. On the
schematic (``signoff sim signoff/lna.toml ramp --corner ff_cold --schematic
--at rise_time=R --at vdd_bond=0,0.5n,1n``) the largest device voltage was:

==========  ===========  ===========  ===========
Rise time   no VDD bond  0.5 nH       1 nH
==========  ===========  ===========  ===========
10 ns       1.997 V      2.012 V      2.022 V
20 ns       1.986 V      1.995 V      2.001 V
30 ns       1.984 V                   1.994 V
50 ns       1.982 V                   1.988 V
==========  ===========  ===========  ===========

The devices nearest the limit are the inverter's pfet and Sdiv, which hold
the whole of VDD against ENB at VSS while VDD overshoots its final value (at
50 ns, ``invp_vds_v`` and ``sdiv_vgs_v`` of the same runs). The
datasheet therefore states a least rise time of 50 ns, which leaves 12 mV on
the schematic at the 1 nH end of the bond range, and the row
ramp_stress_v holds it at ff_cold with no VDD bond and with 1 nH on the
extracted leaves. On the extracted leaves
the row reads 1.982 V with no VDD bond and 1.988 V with 1 nH (``make
signoff`` of this release, as ``.ci/run`` ran it on a clean clone).
