Start-up measurement on ideal RC settling

.param event=2u tau_a=1u tau_b=0.5u tau_ref=0.4u final_a=0.7 final_b=0.7 final_ref=1.0 bump=0 bump_at=8u bump_width=0.5u
.csparam event={event}

* OUTPUT COMMON MODES
* Each charges from 0 towards its final value after the event, and b can be bumped later.
Va sa 0 dc 0 pwl(0 0 {event} 0 {event+1p} {final_a})
Ra sa cma 1k
Ca cma 0 {tau_a/1k}
Vb sb 0 dc 0 pwl(0 0 {event} 0 {event+1p} {final_b} {bump_at} {final_b} {bump_at+1p} {final_b+bump}
+ {bump_at+bump_width} {final_b+bump} {bump_at+bump_width+1p} {final_b})
Rb sb cmb 1k
Cb cmb 0 {tau_b/1k}

* REFERENCE
Vr sr 0 dc 1 pwl(0 0 {event} 0 {event+1p} {final_ref})
Rr sr ref 1k
Cr ref 0 {tau_ref/1k}

* SUPPLY CURRENT
Vi si 0 dc 0.25 pwl(0 0.25 {event} 0.25 {event+1p} 40)

.control
set num_threads=1
op
set startup_ref_value = $&v(ref)
tran 1n 20u 0 1n
let startup_event = event
let startup_ref = v(ref)
let startup_ref_op = $startup_ref_value
let startup_idd = v(si) * 1u
let cm1 = v(cma)
let cm2 = v(cmb)
set startup_outputs = ( cm1 cm2 )
set startup_case = en
set startup_off
.endc

.include ../../benches/startup.ctl
.end
