# Wake-up judged against an unsettled gain

The first wakeup bench started from a supply ramp and took its reference gain 100 us
later, just before EN fell. At the cold corners the start-up is not over by then, so the
reference was still moving. After the wake the gain read 0.24 dB above it at slow_cold and
ff_cold_wcs and fell about 0.01 dB per us, which the bench printed as never settled
(clean-clone CI run of the first power-down circuit, both codes).

The bench now starts from the operating point with EN high, which is the settled state,
and reads its reference there. At slow_cold the same circuit then woke in 3.75 us at both
codes. The start-up from a ramp is the startup bench's subject, with EN both early and
late.
