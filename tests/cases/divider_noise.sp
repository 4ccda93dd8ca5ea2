* divider noise
* ============================================================================
* divider_noise.sp   writes tests/cases/divider_noise.raw
* ============================================================================
* Two 10 kOhm resistors from a grounded source, read at their middle node.
* The Date and Command lines that ngspice writes are removed from the result.
* The two damaged copies were made from it by hand, one with a letter in a
* number and one cut short.
vin      in     0      dc 0 ac 1
r1       in     mid    10k
r2       mid    0      10k

.control
noise v(mid) vin lin 3 49k 51k 1
setplot noise1
set filetype=ascii
write divider_noise.raw
.endc
.end
