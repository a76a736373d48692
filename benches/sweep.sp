* sweep: one run of the transistor sweep over the 81 grid tones
* ==============================================================================
* sweep.sp   grid tones through the whole channel, one set a run
* ==============================================================================
* The tones bench's records with the tones of set sweep_set (0 to 9), so
* that the ten sets hold every stopband tone of the 312.5 kHz grid. Run by
* make sweep with --at sweep_set=0,...,9, outside CI.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc
.include sweep_stimulus.inc
.include tones_record.inc

.end
