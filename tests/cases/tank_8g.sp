tank_8g: parallel RLC at 8 GHz with Q 200, kicked
* ------------------------------------------------------------------------------
* tank_8g.sp   decaying tank at 8 GHz for the ring measurement
* ------------------------------------------------------------------------------

* The envelope decays at alpha = 2 pi f0 / (2 q) = 1.257e8 per second, so
* the ring 40 ns after the kick is 8.686 * alpha * 40 ns = 43.66 dB below
* its start. Trapezoidal steps of 5 ps scale an 8 GHz decay rate by
* 1 / (1 + (pi f0 h)^2) = 0.984, so the ring reads about 0.7 dB short of
* that, on the side of a failing figure.
.include ../../bench/kick_shape.sp

.param f0 = 8e9
.param q  = 200
.param l  = 1n

* as the sign-off configuration sets for every run
.option reltol=1e-4 method=gear

Xshape shape kick_shape t0=1n width=10p
Gkick  0 tank shape 0 2m                    $ 10 fC
L1     tank 0 {l}
C1     tank 0 {1 / ((2 * 3.14159265 * f0)**2 * l)}
R1     tank 0 {q * 2 * 3.14159265 * f0 * l}  $ sets q

.control
set num_threads=1
option method=trap
tran 5p 51n 0 5p
echo "integration: $method"
write tank_8g.raw v(tank)
.endc
.end
