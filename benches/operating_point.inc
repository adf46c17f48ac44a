* Operating point of a small-signal bench, for its .control block: the run stops unless the
* output sits within 10 mV of its target, so that no figure comes from a loop that has not
* closed. The target is vref unless the deck sets out_target (in V).
op
if $?out_target
  let target = $out_target
else
  let target = v(vref)
end
if abs(v(out) - target) > 0.01
  echo "error: the output sits at $&v(out) V, more than 10 mV from its target of $&target V"
  quit 1
end
