* Operating point of a small-signal bench, for its .control block: the run stops unless the
* output sits within 10 mV of vref, so that no figure comes from a loop that has not closed
op
if abs(v(out) - v(vref)) > 0.01
  echo "error: the output sits at $&v(out) V, more than 10 mV from vref"
  quit 1
end
