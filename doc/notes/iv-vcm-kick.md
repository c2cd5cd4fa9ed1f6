# I-V stage kicking VCM

In the whole-converter run at tt (commit 6e979d1) the INL at code 2047 read -0.81 LSB. The
clock-by-clock means of OUT in the 2047 segment were still 1.6 mV low 1.3 us after the step and
0.1 mV low 2.6 us after it, so the level averaged over the last code period was not yet settled.

- Cause: VCM was a bare 600 kOhm leg with 0.15 pF. A step of OUT from 2.52 V to 1.49 V with the
  cells switched by bench sources (tt, reltol 1e-5) pulled VCM 10 mV low through the gate
  capacitance of the I-V input pair (240 um by 3 um), and VCM recovered with a 1.5 us time
  constant. OUT followed VCM exactly.
- Fix: VCM is buffered like VCMC (nMOS pair and follower, 5 uA). The same step then settles
  within about 0.8 us with no tail.
- Side effect: with a stiff VCM the I-V loop crossed over at 4.6 MHz instead of 4.2 MHz, and
  pm_iv fell to 54.4 deg at tt. The Miller capacitors of the I-V stage went from 3 pF to 4.5 pF,
  which gives 65.9 deg at tt, 71.2 deg at ss_cold and 59.2 deg at ff_hot (signoff sim runs of
  pm_iv after the change).
