* The self-biased loop also has an off state, and Newton from 0 V finds neither
* state reliably. These are its on-state voltages at every corner. The pass gate
* and the load biases sit a fixed drop under VDD, and T0 follows the chosen tap.
.nodeset v(xref.pg)={vdd-1.19} v(xref.cx)={vdd-1.19} v(xref.pb)={vdd-1.05} v(xref.pbt)={vdd-1.02}
.nodeset v(xref.tail)=1.3 v(xref.n1)=0.62 v(xref.cz)=0.62 v(xref.n1d)=0.61 v(xref.nb)=0.7 v(xref.nbs)=0.064
.nodeset v(xref.sy)=0.01 v(xref.t0)={0.6*(0.84+0.01*trim)/0.84} v(xref.fb)=0.6
.nodeset v(iref)=1.11 v(icasc)=1.37 v(ibias)=0.72
