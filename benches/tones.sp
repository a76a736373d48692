* tones: wanted tone against stopband tones through the whole channel
* ==============================================================================
* tones.sp   rejection of 15 to 40 MHz tones against 312.5 kHz
* ==============================================================================
* 35 windows: one warm-up, two with zero input for the offset, record B with
* the nine band-edge tones (alias bins 0 to 8), record C with the wanted tone,
* the six tones that the table script picked in bins 2 to 7, and the bin 0
* and bin 8 tones again in sine phase. Each record is 16 windows, one period
* of every tone on the 312.5 kHz grid.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc
.include tones_stimulus.inc
.include tones_record.inc

.end
