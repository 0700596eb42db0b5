Shaper gain lost to the high-pass amplifier lag
===============================================

Failing case
------------

At tt a 10 fC step gave 12.85 mV/fC at vsh. An ideal CR-RC with the
time constants taken from the AC run (0.50 us and 0.54 us), the
integrator gain of 2.88 and the CSA decay of 5 us gives 14.3 mV/fC.
vhp fell by 0.127 V against 0.149 V for an ideal CR stage, and took
about 50 ns to get there.

Cause
-----

The closed-loop time constant of the high-pass amplifier was about
40 ns. The feedback factor is Cfb / (Chp + Cfb + Cx), about 0.34, the
input device gave 25 uS at 1 uA, and FB carried about 0.35 pF, most of
it the two attenuator taps with 102 fF inputs. The integrator responds
to the area of vhp, and the lag took about 8% of it.

Fix
---

The attenuator input caps were cut to 5 x 5 um (53 fF) with the tap
ratio kept, and the amplifier current was raised from 1.0 uA to
1.7 uA. The loop now crosses over at 8.1 MHz, vhp swings 0.412 V at
30 fC, and the gain at 10 fC is 15.0 mV/fC at tt.
