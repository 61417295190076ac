* Photodiode bench model
* Xpd pd vss photodiode [qsig= ton= tlen= cpd= vpin=]
* The photodiode holds charge cpd*min(v(pd) - vpin, 0), so it empties at vpin
* and then floats: a transfer moves exactly the collected charge. qsig (C) is
* collected as a square current pulse of length tlen from ton, and a bench may
* also pull charge out of pd with its own current source. The default cpd of
* 40 fF holds a low-gain full scale above 0.2 V.
.subckt photodiode pd vss params: qsig=0 ton=0 tlen=10n cpd=40f vpin=1.0

* stored charge on the well node, kept at or below vpin
Vpin pin vss {vpin}
Cstore well pin {cpd}
Rkeep well pin 1e13

* pd follows the well while charge is left. Charge that fills the well is
* limited to what brings it back to vpin with a 5 ns time constant, so the
* well never passes vpin and an empty photodiode carries no current. Gear
* integration carries such a decay past its end once a step exceeds half the
* time constant; the benches' largest steps, 1 ns at most, are a fifth of it.
Bgate pd well I = min(100u*(v(pd)-v(well)), {cpd}*max(v(pin)-v(well),0)/5n)

* collection, a tiny node capacitance and a DC path for the operating point
Icollect well vss PULSE(0 {qsig/tlen} {ton} 0.5n 0.5n {tlen-0.5n} 1)
Cnode pd vss 1a
Vrest rest vss {vpin-1m}
Rnode pd rest 1e15
.ends photodiode
