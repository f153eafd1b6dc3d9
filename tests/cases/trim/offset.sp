* planted offset: each output is vos - (code - 15) DAC steps, times the channel gain
.param osi_code = {ci}
.param osq_code = {cq}
.param vos_i = {vos_i}
.param vos_q = {vos_q}
.param dac_step = 1.74m
.param gain = 1.0
vi oi 0 {gain*(vos_i - (osi_code - 15)*dac_step)}
vq oq 0 {gain*(vos_q - (osq_code - 15)*dac_step)}
ri oi 0 1k
rq oq 0 1k
.control
set num_threads=1
tran {tstep} {tsim}
let vdi = v(oi)
let vdq = v(oq)
{windows}.endc
.end
