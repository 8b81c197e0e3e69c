* SOLVER
* KLU in place of Sparse 1.3. On the drawn core at ss it gave the same
* frequency to eleven digits in four fifths of the time. KLU breaks .noise,
* so the filter's noise run goes without it.
.option klu
