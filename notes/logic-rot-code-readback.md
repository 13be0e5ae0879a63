# logic: ROT_CODE read a code the rotator had left when fdiv stopped

Seen in the logic bench's first run with the rotator (`build/logic/logic_bench`, 2026-12-24), case
rot_fdiv_stopped_while_rotating: with rot_step at down every cycle, the ring stopped, and after 2 µs with no
fdiv edge ROT_CODE did not read the code the rotator held. Cause: the code crossed to the register domain by a
toggle handshake, which takes the code into a holding register only when the last copy has been
acknowledged, some six fdiv cycles apart. A rotator stepping every cycle had moved on by up to that many steps
after the last take, and a stopped fdiv takes nothing more, so the register domain kept a stale code for as
long as fdiv stayed stopped.

Fix: the rotator keeps its code also in a Gray code that is cyclic over the 160 codes (the reflected code of
indices 0 to 79 and 176 to 255: the two halves of the reflected code mirror each other in all but the top
bit, so every step, 159 to 0 and 0 to 159 included, changes one bit), registered on the same edge as the code,
and the register domain takes it through the existing Gray synchroniser (nsk_gray_sync) and maps the index
back. A read taken while the code moves is a code it had a few reg_clk cycles before, and once fdiv stops the
read is the held code. The case then passes, and the crossing is the same kind the SDC already bounds (fdiv
to reg_clk, one fdiv period).
