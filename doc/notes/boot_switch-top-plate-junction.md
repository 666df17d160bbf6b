# boot_switch: top-plate capacitance of the wider switch

Widening the switch from 5 to 15 um for the gate-stress fix (boot_switch-gate-stress.md)
raised its capacitance on the top plate in hold from 3.5 to 10.5 fF (ff_hot, top plate at
0.47 V), overlap to the held gate and the source junction about equally. The extra
capacitance attenuates every DAC step, and the whole-circuit dc bench at ff_hot went from
a worst code error of 1 LSB to 2 LSB (the second conversion of -7/8 of full scale read 62
instead of 64). The switch now has two fingers with the top plate on the shared middle
diffusion, which takes its junction from 4.5 to 2 fF, so the cell adds 8.0 fF. The dc
bench still reads 2 LSB at that one conversion, within the specification's 2 LSB but
without margin; the other 16 conversions are within 1 LSB.
