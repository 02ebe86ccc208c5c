# Start-up trim rail: a code latch loaded while done = 1 races the fault bit and the logic's reset

The plan loads the code latch from l_code while the strobe (done and auto) is high and l_fault is
low. Two races break it:

- At a faulted end the logic raises done and fault on the same clock edge. Through the bench's
  1 us edges (and any skew on silicon) the strobe passes its gate threshold before l_fault passes
  its own, so the latch is open for a moment and takes the trial code (31 at a stuck comparator):
  the faulted search no longer keeps the previous code.
- The strobe ends when the request clears and lrst_n falls; the same fall resets the logic, whose
  flops move l_code in nanoseconds, while the long-L gates that close the latch take hundreds. The
  latch can close on the reset code.

The fix, as built in ip/ibf_trim_rail.spice: a working register s follows l_code while trim_en
(isolated) and closes when trim_en falls, one clock after done, when l_fault has long settled; the
fault bit and a strobe-seen bit v load during the strobe and close with it. The request clears only
once the strobe's own enable has fallen (clr = done and not trim_en and not strobe), so every latch
is closed before the logic is reset. After a strobe without fault (g = v and not f) the DAC keeps
reading s and the code latch c copies it while no request runs; otherwise the DAC reads m (c, or b
with auto = 0) and s takes m, so the next search starts from the code on the DAC. The DAC's 2:1
selectors carry the consensus term, so a switch between two equal inputs does not glitch.

The railbench's fault and hold runs cover it at every corner.
