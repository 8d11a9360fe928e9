.subckt coil p n ct

* the kit has no inductor model, so the coil is an ideal lumped part
* outside the drawn core with a temperature-independent series loss

* halves coupled with k=0.5 as in a symmetric centre-tapped spiral
* each half is 5n/(2*(1+k)), so p to n is exactly 5 nH
lp p xp 1.6667n
ln xn n 1.6667n
kpn lp ln 0.5

* series loss for q=25 at 915 MHz (2*pi*915M*5n/25 = 1.15 ohm)
rp xp ct 0.575
rn ct xn 0.575

.ends coil
