# avg_budget: attempts

Row of the design review (R10): the average supply current of the whole macro with its controller at
tt, 50 MHz, reads and writes alternating with changing addresses and data, at most 110 uA (bench avg).
It was 133.9 uA on commit 06c64da: slices 56.5, timing 27.3, controller 36.6 uA.

## Attempt 1: a read's word line ended at the output latch's close

- Tried: a stop latch, set by T3 in a read and cleared when chain A's second pair falls, holds WLEN
  off, so the word line and the column select end once the output latch has closed.
- Figure: the core drew 100.1 uA at tt against 97.2 uA before (run NA1).
- Why it missed: a cell takes its bit line to mid-rail 0.3 ns after the word line rises and to VSS
  within about 1 ns at tt, long before T3, so the bit-line charge was already spent. The word line
  ended later than that saves nothing, and the latch and its copy loads cost a little.

## Attempt 2: a read's word line ended at SE, chains B to E in reads only

- Tried: the stop latch set from chain B's second pair, one pair before T1, so the word line falls
  about as SE rises and the data lines hold the differential; chains B to E start from WLT, a copy
  of WLEN that is never ended early and rises in reads only, so writes do not run them.
- Figure: 130.3 uA at tt, core 93.5 and controller 36.8 uA (run NA5); block split NS1 on attempt 1's
  circuit: slices 57.0, timing 29.6, row decoder 6.6, column decoder 5.1, latches 1.6 uA.
- Why it missed: what the bit lines saved (about 4 uA) is small against the four sense tails,
  which stay on from SE to T4 (chain C grew to nine pairs for design review R11), the timing block's
  chains and 4x buffers, and the controller.

## Attempt 3: the controller's port buffers and clock tree

- Tried: the flow without input port buffers (14 buf_1 on the bus), and a clock tree of buf_1
  instead of buf_2 (runs P5 to P7, Q1 to Q22).
- Figure: the controller drew 35.09 uA against 36.62 (Q14); the buf_1 tree drew 0.9 uA less but put
  CKO 140 ps later at ss_cold (write 2.954 ns at 85 C 1.08 V, Q9), so it was not kept.
- Why it missed: twelve access flops clocked in every access take 16.6 uA and the tree with its 13
  clock pins 7.0 uA (hand-split deck Q22); less needs another register scheme.

## Where the rest is

The split of the circuits of C14 (AS2, `make avg-split`, 138.63 uA) gives the controller 36.30, the
timing block 28.89, the row decoder 9.79, the column decoder 4.92, the array 0.17, the four slices
56.99 and the latches 1.58 uA. The avg deck of the same circuits, run by hand with probes on SE and
the bit lines (AVD), shows where the slices' share goes: SE is high 1.53 to 1.55 ns a read at tt,
and the core draws about 500 uA while it is (the four amplifiers' tails of about 100 uA and their
restoring stages), 754 to 794 fC a read, 19.3 uA of the average. A read's word line ends with the
bit line at about 0.43 V, so the bit lines' share is small. Reaching 110 uA needs about 29 uA
more: a smaller or shorter sense tail (chains C to E hold SE for 15 pairs, set by the amplifier's
settling at 85 C and the output latch's window), a timing block whose chains and buffers switch
less, and fewer clocked flops in the controller.
