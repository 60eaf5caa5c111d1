Design failures
===============

Each entry is a design that did not work when it was first simulated, with its cause and the fix.

Pump current 2 pi too small
---------------------------

The first behavioural loop (every block a stand-in, N = 24, tt) rang for the whole 100-cycle run and settled to
nothing better than 250 ps. The plan sized Icp at 2.5 uA from wn^2 = Icp Kvco / (N C1) with Kvco in rad/s/V,
which leaves out the 2 pi of the phase detector's gain (Icp / 2 pi per radian). With 2.5 uA the loop had
fn of about 0.2 MHz and a damping factor of about 0.4. Icp is now about 15 uA at 600 MHz, which gives the planned
fn = 0.5 MHz and damping of about 1.05 with R, C1 and G unchanged. The same stand-in loop then locked in under 80
cycles.
