# comparator: input capacitance of the input wiring

The first drawing took the inp and inn verticals (met3) from the cell's bottom edge up to
the upper gate track of the quad, at x = -/+3.0 um over the substrate ring, and ran the gate
tracks over the dummies' met1. The noise bench on the extracted cell gave an input
capacitance of 6.86 fF at tt against 3.59 fF on the schematic; 1.48 fF of the wiring's 3.2
fF went to vss, through the ring, the dummies and the rails it crossed.

The verticals now run only between the two gate tracks, at x = -/+1.3 um between the fingers
and the dummies, and the ports are labelled on them. The same bench gives 5.93 fF at tt.
