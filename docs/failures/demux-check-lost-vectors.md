# Demux bench: the bit check compared nothing and still printed zero errors

Symptom: the first run of the demux transient bench printed `demux_errors = 0` and
`demux_bits_compared = 128`, while its log held "RHS sent[n] invalid" once for every bit.

Cause: `linearize` makes a new current plot; the sent-bit vector and the logic levels had
been set in the transient plot before it, so every comparison read an undefined vector and
no error was counted.

Fix: the levels and the sent bits are set after `linearize`, in the plot that the check
reads, and the check also counts the ones among the expected bits and stops with an error
(exit 1) unless it finds the known count, so an unread pattern can no longer pass.
