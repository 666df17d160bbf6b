# Settling under mismatch

The first divider took its precharge level from a separate pair of 100 kohm resistors, so
the mismatch between that pair and the main strings left a start error that the 2.5 Mohm
source then had to remove on about 3 pF. With 0.35 um main resistors and 2 pF of
decoupling, 20 mismatch draws of the divider bench at tt settled in up to 15.1 us.
Widening the main resistors to 0.69 um and cutting the decoupling to 1 pF brought tt to
0.99 to 9.59 us, but 20 draws at ss_cold still gave 1.19 to 10.44 us. The worst draw was
2.18 mV low when vcm_fast fell and still moving 83 uV between 35 and 45 us, so the 45 us
bench had not even reached the value that it took as settled.

The precharge now puts the main strings' own segments in parallel (seven a side), so both
levels come from the same resistors and agree to first order. The same 20 draws at
ss_cold settle in 1.44 to 1.54 us, the precharge level is within 0.36 mV of the settled
one, and the bench runs to 110 us, where VCM moves less than 0.1 uV over the last 10 us.
