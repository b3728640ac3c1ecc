# Lane: the last write byte sent with the driver disabled

## What was seen

The lane's write deck was changed to take the serializer's bytes and the driver's `drive_en` and `odt_en` from the logic's own PRBS7 write burst (`benches/lane/tb_write.sv` in Icarus, CONTROL[4] set, eight words), through 50 Ω with 50 ps edges, 150 ps after each clk250 edge. Before that the deck drew `drive_en` as a bench window that closed 2.5 ns after the last word and tied `odt_en` to the supply. With the logic's enables the write half of the lane, run by hand with the lane's own functions and the ZQ codes of the last CI run (32/28, 66/64 and 8/10), compared 128 bits with 29 errors at tt, 28 at ss and 34 at ff. At every corner each zero of the last byte (bits 119, 120, 122, 124 and 126) reached the DRAM as a one and the eye classed by the sent bits was closed (−702, −668 and −736 mV), so the DRAM's centre-of-eye sampling point was lost as well and the rest of the errors came from sampling off the eye.

## Cause

`mulstro_write_path` registered its enable from `dfi_wrdata_en` on clk125, so `drive_en_o` fell on the clk125 edge that loads the last word's high byte into `tx_data_o`. The serializer sends a byte's first bit 3.5 to 3.9 UI after its clk250 edge and its last bit 7 UI later (lane write deck by hand, schematic), and the predriver gates the pull-down with `drive_en`, so the zeros of the last byte left with the pull-down off. At the start of a burst `odt_en_o` was registered from `drive_en_o` and rose one clk125 cycle late, so the ones of the first byte had only the DRAM's termination to pull them up.

## Fix

The write path now holds `drive_en_o` one clk125 cycle past the last word, and registers `odt_en_o` from the same next-state term (or the read window), so both enables rise with the first word and fall together 16 UI after the last byte's clk250 edge. The same hand runs then compared 128 bits with no error at tt, ss and ff (write eye 379 mV / 0.76 UI, 340 mV / 0.70 UI and 416 mV / 0.80 UI at the DRAM pad), with `drive_en` falling at the driver 3.7, 3.2 and 4.0 UI after the DRAM's sampling instant of the last bit. The logic bench now makes one PRBS7 write burst and checks its bytes and that both enables are set from the clk250 edge before the first byte to the one after the last byte; run on a copy with the old write path, that check failed.
