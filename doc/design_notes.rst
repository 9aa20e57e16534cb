Design notes
============

Each entry is a failure met while building the first circuit, with its cause and its fix.

Swing far below V_SW
--------------------
The first timing core ran at 6.2 MHz with a swing of 0.09 V across the capacitor. The resistor
of the PTAT switching-current cell had been drawn as eight triode devices in parallel instead of in
series, so M3b ran at about 70 times the intended current and A' sat 0.3 V low. The devices are now
in series.

Swing still 20% low with the right PTAT current
-----------------------------------------------
With the loads at W = 1 um, L = 4 um the core reached only 0.18 V of swing. The loads ran with
V_DS = 0.5 V against an overdrive of about 0.55 V, so a 4% shortfall of the core current against
the replica moved A by 20%. The loads are now L = 8 um, which raises V_G and keeps them further from
saturation, and the PTAT resistor was lengthened until the swing at typical reached 0.29 V.

No model for a narrow long device at ss and -40 C
-------------------------------------------------
An nfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss and -40 C (Pclm is not positive in
its bin). The PTAT resistor uses W = 0.5 um and the start-up sense uses L = 8 um.

Replica loop latched with V_G low
---------------------------------
With a weak start-up pull-up the replica amplifier held V_G near 0.7 V for more than 10 us. At that
V_G neither the replica load M6 nor the load under M3c could sink 2I, so A' and the drain of M3c
both rose to the supply and SB and SC were compared near the rail, where the error has no
dependable sign. M3c now drains to VSS, so SC no longer follows V_G, and V_G is held at the rail
during the enable precharge and whenever the PTAT cell carries no current. The loop therefore always
settles from above.

Replica loop too slow to start
------------------------------
The first ota_n carried 0.5 uA in its tail and slewed V_G at about 0.02 V/us, so V_G took about
28 us to settle and the function window saw 3 to 9 MHz. The tail and the folding currents were
raised four times. An eight-fold increase made the loop ring, because the replica's node SB, fed by
the small switching current, sets a second pole near 1 MHz.
