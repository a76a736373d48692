* ==============================================================================
* test_pins_low.inc   test pin and test code held low
* ==============================================================================
vlow low 0 0
rten low ten 1k
rtc7 low tc7 1k
rtc6 low tc6 1k
rtc5 low tc5 1k
rtc4 low tc4 1k
rtc3 low tc3 1k
rtc2 low tc2 1k
rtc1 low tc1 1k
rtc0 low tc0 1k
