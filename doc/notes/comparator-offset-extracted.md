# comparator: offset sigma on the drawn cell

The offset bench's 20 draws at tt gave a sigma of 4.54 mV on the schematic and 8.09 mV on
the extracted comparator (`signoff sim signoff/neve_sar.toml offset --corner tt`, once with
`--schematic`, once with the comparator's layout key; mean 1.55 mV on the extracted cell).
The draws of the two runs are unrelated, because the extracted netlist has other devices
in another order, so sample for sample the offsets do not follow each other.

The drawing splits each input device into two fingers of 2 / 0.25 um for the cross-quad.
The kit's threshold mismatch goes as one over the square root of W L, so the two halves
average to the mismatch of one 4 / 0.25 um device. A deck of 150 copies of each size at
tt (Vgs = Vds = 0.9 V, the offset bench's kit header, seed 3, run once outside sign-off)
gave a threshold sigma of 4.41 mV for 4 / 0.25, 7.16 mV for 2 / 0.25 and 4.69 mV for 1 / 1.
The input pair alone should then have a sigma of about 6.2 mV as one device a side and
about 7.2 mV as two halves. Twenty draws fix a sigma only to about 16 %, so the schematic's
4.54 mV was a low draw and the extracted cell's 8.09 mV a high one on a true figure of
about 6 to 7 mV; the split adds about 15 % at most.

The untrimmed offset is no row of the specification. The stretch rows comparator_offset
and comparator_offset_3sigma (a design target of 6 LSB) are missed on the extracted cell,
and the search runs of `make rtl-tests` now take mean plus 3 sigma of the extracted run,
11.03 LSB: every code stays within 1 LSB of the offset-shifted ideal in both modes.
A sigma of one LSB would need about (8.09 / 2.34)^2 = 12 times the pair's gate area and
some 40 fF more on each top plate; the pair keeps its size.
