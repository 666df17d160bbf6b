# Logic: CYCLES read 29 before the first clock edge in d_cosim

CYCLES was first held as the frame cycle of the search's last edge and read out less 3, with a
reset value of 3. The whole-circuit benches hold RST_N low from time zero, so Verilator sees no
reset edge and the registers start at zero until the first clock edge resets them. For that
first half cycle CYCLES read 0 - 3 = 29, where the earlier RTL read 0, and the d_cosim
comparison of `make logic-equivalence` differed in 9 lines.

Fix: the register was first held with its two low bits inverted, so that its reset value was
all zeros. It then went for another reason (`logic-counter-hold-buffers.md`): CYCLES is now a
count of decisions in the search control bank, copied to the result bank, reset to 0.
