* Largest V(A) and V(QB) of a transient, kept in ramp_vce_max_v

* The collector-emitter voltages of Q1 and Q2 are V(A) and V(QB), with the
* emitters on VSS. V(B) is not one, because R0 lies between B and QB.
let peak_v = vecmax(v(xdut.a))
if vecmax(v(xdut.qb)) gt peak_v
  let peak_v = vecmax(v(xdut.qb))
end
if peak_v gt ramp_vce_max_v
  let ramp_vce_max_v = peak_v
end
