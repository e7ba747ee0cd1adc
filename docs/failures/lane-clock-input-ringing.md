# Lane: transient aborted at a bench clock input (trapezoidal integration)

- Symptom: the short timing run of the lane at tt with doubled wire loads stopped with
  "Timestep too small ... trouble with node ck5" 240 ps in, at the end of a ck5 fall; the
  same deck at the normal wire load ran through.
- Cause: each bench clock drives its clk_buf through 50 ohm into about 0.3 fF of gate, a
  time constant of a few femtoseconds against 1 ps steps. Trapezoidal integration does not
  damp such a stiff pole; the node rang until Newton failed.
- Fix: the lane's transients use second-order Gear (`method=gear maxord=2`), which damps it;
  about a fifth slower than trapezoidal in a 1 ns comparison run.
