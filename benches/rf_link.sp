* RF LINK, 50 OHM GENERATOR AND PARALLEL TANK OF Q = 20
* The generator node gen is driven by the bench. The coupling capacitor keeps the
* generator off the pins' DC bias, which reaches rfp from rfn through the coil.
* The coil's series resistance sets Q = wL/R = 20 at 13.56 MHz, and Ctune is
* trimmed for resonance with the pins (least rfn carrier at 13.56 MHz, at tt).
.subckt rf_link gen rfp rfn
Rgen gen src 50
Ccouple src rfp 1n
Lcoil rfp coil 10u
Rcoil coil rfn 42.6
Ctune rfp rfn 13p
.ends rf_link
