* DRAM pin model

* One DRAM pin: a 40 ohm driver while drive is high, 60 ohm termination to VDDQ while term is high.
* data is the bench's pattern with 60 ps edges; drive and term are bench windows of 0 or 1 V.
* This is the bench's model of the memory, not part of the slice, so its switches are ideal.
.subckt dram_pin pin data drive term vddq vss
Sdrive data drive_mid drive vss dram_switch
Rdrive drive_mid pin 40
Sterm vddq term_mid term vss dram_switch
Rterm term_mid pin 60
.model dram_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e9
.ends dram_pin
