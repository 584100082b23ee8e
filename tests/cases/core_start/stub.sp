core_start measurement on a stub core of known admittance
* A sine source behind two resistors stands for the oscillating taps. Across the taps sit a
* series RC, whose conductance grows with frequency, a fixed conductance gextra, and a negative
* conductance gneg that follows the enable's dc value. The enable's transient stays low, so the
* transient sees no negative conductance and stays stable.
.param amp=2 offset=0 fstub=3.6e9 rt=500 crc=0.2p gneg=5m gextra=0

* SOURCES THAT THE DECK ALTERS OR READS
Ven en_src 0 dc 1.8 pulse(0 0 1n 500p 500p 1 2)
Ren en_src en 1k
Iac ti_n ti_p dc 0 ac 1

* TAPS
Vs s 0 dc 0 sin({offset} {amp} {fstub})
Rp s ti_p {rt}
Rn ti_n 0 {rt}
Rrc ti_p x 200
Crc x ti_n {crc}
Gextra ti_p ti_n ti_p ti_n {gextra}
Bcore ti_p ti_n i = -{gneg}*v(ti_p, ti_n)*v(en)/1.8
