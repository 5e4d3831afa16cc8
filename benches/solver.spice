* Largest time step of the macro
* Every transient deck that holds the supervisor's edges ends its .tran line with 0 {tmax}.
* A regenerative edge inside a longer step sends Newton's first iterate to tens of volts, where
* the kit's MOS model returns NaN (design notes, Solver setting).
.param tmax=0.5u
