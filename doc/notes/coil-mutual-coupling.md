# Coil: mutual coupling and repeated analyses

The first coil model had two 0.667 nH halves coupled with k = 0.5. In a deck that runs a transient and then another analysis after alter (no reset), the second operating point put 2.5 V across a half of the coil and 18 mA through it, with the tank nodes at -1.2 V. ngspice reported no error. The same deck with the coupling removed gives the right operating point every time, and a reset before each analysis also cures it.

The coil now has two uncoupled 1 nH halves. The differential inductance, the Q and the pi-model ends are unchanged. Only the common-mode inductance from the centre tap is larger than a real centre-tapped spiral would have.
