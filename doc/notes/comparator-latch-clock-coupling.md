# comparator: latch outputs kicked apart by the clocks

The latch's cross-coupling crosses outp and outn on two adjacent met2 tracks between rows D
and E. In the first drawing the lower crossing track lay next to the eval_b track and the
upper one next to the eval track. Extracted, outp took 1.01 fF from eval_b and outn 0.48 fF,
and eval and eval_b switch in opposite directions at the firing edge, so the latch left reset
with outp pulled down and outn pushed up. The comparator bench on the extracted cell at tt
found no decision delay to measure: in the first five cycles outn won every time, also where
fp had fallen 2.7 mV below fn (`signoff sim` of the comparator bench with the extracted cell,
from a configuration outside signoff/, and a copy of its deck that printed the inner nodes).

The crossing tracks now lie between two vss shields in met2, so each sees the other and a
shield and neither sees a clock. The verticals of outp and outn moved from x = -/+3.0 to
-/+2.4 um, away from the clock gate's inverter, and the clock gate moved 0.6 um further left.
The same bench then gave no wrong decision at tt, ss_cold and ff_hot, and the offset bench
without mismatch gave 0.27 mV at tt.
