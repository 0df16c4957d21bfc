tank_2g44: parallel RLC at 2.44 GHz with Q 80, kicked
* ------------------------------------------------------------------------------
* tank_2g44.sp   decaying tank at 2.44 GHz for the ring measurement
* ------------------------------------------------------------------------------

* The envelope decays at alpha = 2 pi f0 / (2 q) = 9.582e7 per second, so
* the ring 40 ns after the kick is 8.686 * alpha * 40 ns = 33.29 dB below
* its start.
.include ../../bench/kick_shape.sp

.param f0 = 2.44e9
.param q  = 80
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
write tank_2g44.raw v(tank)
.endc
.end
