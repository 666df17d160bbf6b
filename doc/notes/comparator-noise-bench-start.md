# comparator: noise bench stalled at the start with the extracted cell

With the extracted comparator the noise bench's first transient stopped at 0.4 ps with
"Timestep too small", trouble with node comp_en, at tt. It stopped only under signoff, whose
start-up file sets HSPICE compatibility (`set ngbehavior=hsa`); the same deck ran by hand
without it. The circuit is static there, so it was the trapezoidal start-up and not the cell.

The bench now sets `.options method=gear`. On the schematic the macro's configuration gives
the same figures as before, 252.2, 214.7 and 330.6 uV and 3.59 fF at tt (`signoff sim
signoff/neve_sar.toml noise --corner tt,ss_cold,ff_hot`).
