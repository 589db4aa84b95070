* raw reader test
V1 in 0 DC 0 AC 1 PULSE(0 1 1n 100p 100p 1.9n 4n)
R1 in OUT 1k
C1 OUT 0 0.1p
XDUT OUT sub
.subckt sub a
R2 a tail 1k
Vknee tail 0 0
.ends
.control
tran 0.1n 20n
write t.raw
set filetype=ascii
write ta.raw
set filetype=binary
ac dec 10 1meg 10g
write a.raw
set filetype=ascii
write aa.raw
.endc
.end
