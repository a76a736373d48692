* step: DC steps at set delays through the code edges of the window
* ==============================================================================
* step.sp   step response of the FA window at each code edge
* ==============================================================================
* Each window holds a DC step that starts at a set delay and ends in the next
* reset slot, so its sample is the integral of g(tau) from that delay to the
* end of the window. Windows 1 and 2 have zero input and window 3 the whole
* window. Run by make step-response, outside CI.

* ------------------------------------------------------------------------------
* Includes
* ------------------------------------------------------------------------------
.include harness.inc
.include test_pins_low.inc
.include step_stimulus.inc

.end
