# VCM step when the strings go back to series

The first parallel precharge tied center to vcm directly and kept the old pass gate from
the precharge bus. The precharge level was within 0.2 mV of the settled one, but VCM rose
by 1.1 to 1.8 mV in the 0.5 us after vcm_fast fell and then decayed with the 7.7 us time
constant of the strings, so VCM settled in 5.6 us at tt and 8.3 us at ss_cold. When the
string switches open, every string node moves by up to 0.77 V to its series level. The
rail PMOS are five times wider than the rail NMOS, so the top nodes carry more capacitance
and channel charge than the bottom ones, and the difference flowed into vcm.

Center now reaches vcm through an isolation switch that opens before the string switches
and closes after a reconnect delay of about 1 us, when the strings have settled. With a
2 um isolation gate the spike at its opening reached 1.04 mV at ff_hot, above the 1 mV
band, and 1 um halves it. VCM now stays within 0.6 mV of its settled value after the
precharge at every corner.
