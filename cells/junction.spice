* junction geometry of the kit's finfets, a fin: ASAP7 PDK Design Rule Manual, sections 3.3 (FIN design rules,
* 27 nm fin pitch) and 3.4 (GATE design rules, 54 nm gate pitch at a 20 nm gate, so 34 nm between gates).
* a source or drain takes half that space, and its perimeter is the fin pitch plus twice 17 nm, since the gate
* edges bear none. the kit's cards set no junction capacitance, so bsim-cmg's own densities act (bulkmod 1).
* every device gives nfin=n asej={jarea(n)} adej={jarea(n)} psej={jperim(n)} pdej={jperim(n)}
.param fin_pitch=27n
.param sd_length=17n
.func jarea(n) {n*fin_pitch*sd_length}
.func jperim(n) {n*(fin_pitch+2*sd_length)}
