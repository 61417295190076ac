# Comparator output bounced after the crossing

The first version fed both gain stages' NMOS sinks from the reference diode at ibias. After the crossing, the comparator output fell, rose again 18 ns later and fell once more, although x kept falling.

When the second stage's output dropped to vss, its sink entered triode, and the change in its gate charge moved ibias by about 8 mV. The first stage's sink current rose with it, which pulled the first stage's output back below the second stage's trip level. The two sinks therefore closed a slow feedback loop through their shared gate node.

The second stage now has its own bias diode (nbias), fed from ibias through a 1 uA PMOS mirror, so its swing can no longer reach the first stage's bias. The output now falls once, 9.5 ns after the crossing at tt.
