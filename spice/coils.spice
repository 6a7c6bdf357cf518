.subckt coil a b l=1n q=10 fq=24g cterm=5f
lseries a mid {l}
rseries mid b {6.283185307*fq*l/q}
cterm_a a 0 {cterm}
cterm_b b 0 {cterm}
.ends coil

* The secondary is two coupled halves around its centre tap. Each half is
* coupled to the primary by k*sqrt(2*(1+khalf))/2, so the whole secondary
* has inductance l2 and coupling k.
.subckt coupled_coils p1 p2 s1 centre s2 l1=1n l2=1n k=0.3 q=10 fq=24g cterm=5f khalf=0.8
.param lhalf={l2/(2*(1+khalf))}
.param khalfprimary={k*sqrt(2*(1+khalf))/2}
lprimary p1 pmid {l1}
rprimary pmid p2 {6.283185307*fq*l1/q}
lsecondary_a s1 amid {lhalf}
rsecondary_a amid centre {3.141592654*fq*l2/q}
lsecondary_b centre bmid {lhalf}
rsecondary_b bmid s2 {3.141592654*fq*l2/q}
khalves lsecondary_a lsecondary_b {khalf}
kprimary_a lprimary lsecondary_a {khalfprimary}
kprimary_b lprimary lsecondary_b {khalfprimary}
cterm_p1 p1 0 {cterm}
cterm_p2 p2 0 {cterm}
cterm_s1 s1 0 {cterm}
cterm_s2 s2 0 {cterm}
.ends coupled_coils
