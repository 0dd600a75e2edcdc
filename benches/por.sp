* moclatch power detector bench: REFSET release and reference preset on a supply ramp

.param vdd=1.2 ramp_us=1

* supply ramp of ramp_us
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* the footer is off at power-up, so VSSA sits at its clamp
xfoot 0 vssa vdd 0 array_foot
xpor 0 vssa refset rst_n vdd 0 por

* sixteen reference cells on REFSET, bitlines exchanged and held at VDD, REF low
xref0 vdd vdd vssa refset vdd 0 cell4t
xref1 vdd vdd vssa refset vdd 0 cell4t
xref2 vdd vdd vssa refset vdd 0 cell4t
xref3 vdd vdd vssa refset vdd 0 cell4t
xref4 vdd vdd vssa refset vdd 0 cell4t
xref5 vdd vdd vssa refset vdd 0 cell4t
xref6 vdd vdd vssa refset vdd 0 cell4t
xref7 vdd vdd vssa refset vdd 0 cell4t
xref8 vdd vdd vssa refset vdd 0 cell4t
xref9 vdd vdd vssa refset vdd 0 cell4t
xref10 vdd vdd vssa refset vdd 0 cell4t
xref11 vdd vdd vssa refset vdd 0 cell4t
xref12 vdd vdd vssa refset vdd 0 cell4t
xref13 vdd vdd vssa refset vdd 0 cell4t
xref14 vdd vdd vssa refset vdd 0 cell4t
xref15 vdd vdd vssa refset vdd 0 cell4t

* logic reset input: about the 25 reset pins of the kit flops
xload rst_n 0 cap_cmim w=2u l=2u

.tran 1n {ramp_us*1.2u} 0 {ramp_us*5n}

* release: REFSET leaves the supply. The probe source only measures.
eprobe gap 0 vdd refset 1
.meas tran release_v find v(vdd) when v(gap)=0.5 rise=1
.meas tran t_release when v(gap)=0.5 rise=1
.meas tran rst_v find v(vdd) when v(rst_n)='vdd/2' rise=1
.meas tran rn0 find v(xref0.dnb) at={ramp_us*1.2u}
.meas tran rn15 find v(xref15.dnb) at={ramp_us*1.2u}
.meas tran preset_errors param='(rn0<vdd/2)+(rn15<vdd/2)'

.end
