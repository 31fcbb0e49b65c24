* single-pole amplifier for the GBW read of the trust bench
*
* gm = 418 uS into 100 MOhm and 1 pF, so gm/(2 pi C) = 66.53 MHz and the
* pole sits at 1.59 kHz. The second copy adds a buffered pole at 80 MHz, so
* that its unity-gain frequency falls below its GBW while the 2 MHz read
* stays.
Vinp inp 0 0 ac 1
Vinn inn 0 0
Gone 0 out inp inn 418u
Rone out 0 100meg
Cone out 0 1p
Gtwo 0 mid inp inn 418u
Rtwo mid 0 100meg
Ctwo mid 0 1p
Ebuffer buffer 0 mid 0 1
Rpole buffer late 1k
Cpole late 0 1.989p
