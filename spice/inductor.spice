* LUMPED INDUCTOR
* Series loss fixed at the value that gives the quality factor q at f0.
.subckt inductor p n l=1n q=8 f0=1.57542g
lcoil p mid {l}
rloss mid n {6.283185307*f0*l/q}
.ends inductor
