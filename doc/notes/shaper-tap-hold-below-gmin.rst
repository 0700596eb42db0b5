Shaper attenuator taps set by gmin
==================================

Failing case
------------

Each linearised transconductor in shaper_hp and shaper_int sees its
input through a 1:10 MIM attenuator tap. In the first cut the DC level
of every tap was held by a pfet of W/L 0.42/0.5 with its gate on its
source. An AC run at tt with RST low gave a high-pass gain of 1.06
where the capacitor ratio sets 1.5.

Cause
-----

At Vsg = 0 that pfet passed 5e-14 A with 50 mV across it, about
1e-12 S. That is no more than the gmin that ngspice puts across every
junction, so the tap voltages in a RST-low operating point were
whatever the junction gmin made them, and the pairs were biased
wrongly.

Fix
---

Every tap now has a hold element biased from a replica, at 1 to 3 nS.
Each element must stay off in the direction its tap moves during a
pulse, so the two stages differ:

- shaper_hp: an nfet of W/L 0.42/15 whose gate sits one Vgs above FB,
  set by a W/L 40/0.5 replica that carries 30 nA into FB. 2.7 nS at tt.
- shaper_int: a pfet of W/L 0.42/10 with its well on its source and its
  gate set by a W/L 40/0.5 replica that draws 4 nA out of OUT. 1.0 nS
  at tt.

Two intermediate versions failed. With W/L 0.42/1 the int hold
elements reached 12 nS, and the integrator gain at 30 kHz fell to 1.87
against 2.65 at 100 kHz, because the tap attenuation of 0.1 magnifies
any hold conductance tenfold. With a W/L 10/0.5 replica on OUT the
replica gate sat at 4 mV at ss_cold and the operating point did not
converge. An nfet of W/L 0.42/20 with 1 mV across it does not converge
in an operating point at ss_cold on its own, so no hold element is
longer than 15 um.

Each tap also has a reset switch (W/L 0.42/0.5, gate on RST) that ties
it to its source at power-up. The hold elements alone would need
several ms to settle.
