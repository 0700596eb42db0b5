Peak detector dead band at the charging gate
============================================

Failing case
------------

The first peak detector had a 5-transistor OTA driving the gate of a
pfet charging device (W/L 0.42/2), reset to VBL. At tt the 10 fC held
step came out 45% low, and PKD_OUT rested 88 mV above VBL after every
reset. A wide OTA mirror that rests the gate near the charging
threshold removed the offset, but the loop then rang. The 10 fC held
step came out between 14% and 89% high over seven sizings of the OTA
tail, the charging device and the mirror.

Cause
-----

The charging gate has to travel 0.5 V to 0.75 V between off and on,
and the OTA moves it with its small-signal current only. Once the
device turns on, HOLD overshoots, and nothing can bring it back down.
With the gate node and the hold capacitor the loop holds two
integrators and a dead band.

Fix
---

The OTA output now drives a diode-connected pfet (MD), and the
charging device (MC) mirrors it 1:1. The charging current is then the
OTA output current while IN is above FB, and zero otherwise. The loop
is first order, with about 25 ns from the 0.25 pF hold capacitor over
the OTA gm, and it has no dead band. The held step is 2.3% low at
10 fC, and the linearity from 1 fC to 30 fC is 0.27% at tt.
