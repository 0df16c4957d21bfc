tank_growing: 2.44 GHz tank with a small negative resistance, kicked
* ------------------------------------------------------------------------------
* tank_growing.sp   growing tank at 2.44 GHz for the ring measurement
* ------------------------------------------------------------------------------

* The net conductance is negative, so the envelope grows at
* alpha = 1 / (2 |r| c) = 1.727e7 per second, which is 6 dB in 40 ns. The
* largest deviation in the first 5 ns comes at 5 ns and that from 40 to
* 50 ns at 50 ns, so the ring reads 8.686 * alpha * 45 ns = +6.75 dB.
.include ../../bench/kick_shape.sp

.param f0 = 2.44e9
.param l  = 1n
.param c  = {1 / ((2 * 3.14159265 * f0)**2 * l)}
.param r  = {-1 / (2 * 1.72694e7 * c)}

* as the sign-off configuration sets for every run
.option reltol=1e-4 method=gear

Xshape shape kick_shape t0=1n width=10p
Gkick  0 tank shape 0 2m                    $ 10 fC
L1     tank 0 {l}
C1     tank 0 {c}
R1     tank 0 {r}                           $ -6.81 kohm

.control
set num_threads=1
option method=trap
tran 5p 51n 0 5p
echo "integration: $method"
write tank_growing.raw v(tank)
.endc
.end
