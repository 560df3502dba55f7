* A sparam deck's coupling lines, cut down for the ladder's tests
* Inductor couplings of circuits/inductor_couplings.txt
k_l1_l2 l.xdut.xresonator.xl1.lind l.xdut.xresonator.xl2.lind -0.00392
k_lb_ld2 l.xdut.xinput.xlb.lind l.xdut.xoutput.xld2.lind 0.01
.end
