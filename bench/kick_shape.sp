* ------------------------------------------------------------------------------
* kick_shape.sp   raised-cosine pulse of unit peak for kicks
* ------------------------------------------------------------------------------

* SHAPE follows (1 - cos(2 pi (t - t0) / width)) / 2 volts from t0 to
* t0 + width, sampled at tenths of the width. The samples' trapezoids hold
* exactly the area of the smooth pulse, width / 2, so a VCCS of gain g on
* SHAPE delivers g * width / 2 coulombs. At a width of 10 ps the pulse's
* spectrum is flat within 0.1 dB up to 10 GHz.
.subckt kick_shape SHAPE t0=1n width=10p
VSHAPE SHAPE 0 pwl(0 0 {t0} 0
+ {t0 + 0.1 * width} 0.0954915  {t0 + 0.2 * width} 0.3454915
+ {t0 + 0.3 * width} 0.6545085  {t0 + 0.4 * width} 0.9045085
+ {t0 + 0.5 * width} 1          {t0 + 0.6 * width} 0.9045085
+ {t0 + 0.7 * width} 0.6545085  {t0 + 0.8 * width} 0.3454915
+ {t0 + 0.9 * width} 0.0954915  {t0 + width}       0)
.ends kick_shape
