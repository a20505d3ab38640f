Design failures
===============

Each entry is a failure met while the receiver was designed, with its cause and the fix that was made.
Figures are from the schematic, in the block benches of ``signoff/blocks.toml`` or the receiver benches of ``signoff/bourx.toml``, as each entry says.

Limiting amplifier, output buffer, monitor and injector
-------------------------------------------------------

CML buffer swing short at small input
   At 25 mVpp into the limiter the buffer gave 311 mVppd at tt (``la_tran``).
   A pair of W = 60 um could not steer 9 mA from the limiter's +-0.27 V. The pair was widened to W = 150 um.

First limiter tail near triode at ff_hot
   With 2 um tail fingers Vdsat was 0.216 V against 0.24 V of room (``la_ac``, ff_hot).
   The fingers were widened to 4 um, which brought Vdsat to 0.16 V.

Monitor response below its estimate
   The monitor gave about two thirds of the weak-inversion estimate (``pk_tran``, tt).
   The pair runs in moderate inversion with a slope factor near 1.5, and a longer channel made it worse because the current density rose.
   The pair was kept at L = 0.15 um and 10 uA, and the gain stage after it was raised.

Injector error with short cascodes
   Cascodes of L = 0.25 um gave a 2.7 to 3.5 % code error (``dac_dc``), because narrow short devices did not track the reference cascode.
   The cascodes were moved to L = 0.5 um with the reference's finger width, which holds the error within 1.3 %.

Bench vectors filled with a ramp
   The ``la_tran`` swings read negative, because ``vector(16)`` in ngspice fills with 0 to 15, not with zeros.
   The bench now starts from ``0 * vector(16)``.

Bench vectors lost between analyses
   ``dac_dc`` failed with "no such variable", because each ``op`` or ``ac`` starts a new plot and the earlier vectors drop out of scope.
   The bench now keeps its results in ``set`` variables.
