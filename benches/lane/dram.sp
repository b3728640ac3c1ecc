* DRAM pin model

* One DRAM pin: a 40 ohm driver to data as drive rises to 1, 60 ohm termination to VDDQ as term does.
* data is the bench's pattern with 60 ps edges; drive and term are bench windows between 0 and 1 V.
* This is the bench's model of the memory, not part of the slice, so its conductances are ideal.
* The windows scale the two conductances, so the pin changes as smoothly as the bench's sources.
.subckt dram_pin pin data drive term vddq vss
Bpin pin vss i=v(drive)*(v(pin)-v(data))/40+v(term)*(v(pin)-v(vddq))/60
.ends dram_pin
