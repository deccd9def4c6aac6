trim_dac loaded op,on with its source drains
=============================================

The first trim_dac steered each bit's current with a pair of PMOS switches
onto a shared bus or into vss, and two NMOS switches in triode connected the
bus to op or to on by the sign. Its block bench (``trim_dac``, op and on held
at 0.33 V, schematic) read 5.8 to 6.0 fF on the selected output at code 0 and
9.0 to 12.5 fF at the full codes, against 5 fF. The bus and both sign switches
sat on the output at every code, and at the full codes the bit switches left
saturation at ff_hot. Their gates go to vss, so their sources sit one Vsg up,
and at fast and hot corners that is barely above op,on. The 32 um drain of the
MSB source then reached the output through a switch in triode. Narrowing the
switches made it worse at ff_hot and starved the MSB at ss_cold.

Fix: each bit now steers straight to op, to on or to vss through one of three
PMOS switches, decoded by two NAND gates a bit, so nothing in triode and no
bus hangs on the outputs. The MSB switches are narrow (W/L 1.5), which puts
them near 0.4 V of overdrive, so their sources sit high enough to keep them
saturated at ff_hot. The four smallest bits use minimum switches, since a long
switch in triode couples its whole gate area to the output. The same bench
then read 1.1 to 1.2 fF at code 0 and 2.4 to 4.2 fF at the full codes over
the five corners. The MSB's narrow switch costs some of its current at
ss_cold, where the smallest step is 0.77 LSB, still monotonic.

A second slip cost 8% of the step. The reference diode XM3 had 1 um fingers
while every binary source has 0.5 um fingers, and the narrow-width effect put
the mirror ratio off by that much. XM3 now has the sources' finger.
