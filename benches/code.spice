* BITRA trim code and detector state as DC levels at the driver inputs; set by .param code and det
.param det=0
vtrim0 trim_d0 0 {vdig*(code-2*floor(code/2))}
vtrim1 trim_d1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vtrim2 trim_d2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vtrim3 trim_d3 0 {vdig*floor(code/8)}
vdeten det_en_d 0 {vdig*det}
