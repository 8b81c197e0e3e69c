* CONDITIONING
* The bottom plates of trim units that are switched off float behind their
* switches' leakage, which at -40 C is so small that each time step takes many
* Newton iterations. A 1 Tohm shunt from every node to ground keeps the matrix
* well conditioned, drawing at most 1.3 pA a node. The disabled bench measures
* nanoamperes and goes without it.
.option rshunt=1e12
