* inductor: pi-model of the kit's SG13_dev inductor2 spiral (Yue-Wong form)
*
* The kit netlists its spiral as `X... LA LB SUB inductor w= s= d= nr_r=` (SI values) but has no model,
* so we state one here. Ls and Rs run from LA to LB with the underpass overlap Cs across them, and each
* end sees half the oxide capacitance to a substrate node tied to SUB through Rsub and Csub.
* src/tatra/passives/spiral.py holds the same equations.

* Typical metal. A corner's .param lines must come after this include to override these.
.param rsh_tm2=0.011 rsh_tm1=0.018

* A SPICE resistor is flat in frequency, so Rs takes its skin-effect value at f0 (1.9 GHz unless given).
* It follows rsh_tm2, rsh_tm1 and the circuit temperature.
.subckt inductor LA LB SUB w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 f0=1.9e9

* strip resistance per square with skin depth
* pi mu0 and mu0 are written out because .param expressions know no pi.
.func strip(rho, t, f) {rho/(sqrt(rho/(3.947841760435743e-6*f))*(1-exp(-t/sqrt(rho/(3.947841760435743e-6*f)))))}

* drawn geometry, the PCell steps each turn out by w + s + 0.01 um
.param step={w+s+0.01e-6}
.param dout={d+2*nr_r*w+2*(nr_r-1)*(s+0.01e-6)}
.param davg={(d+dout)/2}
.param fill={(dout-d)/(dout+d)}

* lengths of turns, crossings and leads
.param xvia={w/sqrt(2)+0.9143*s+0.02e-6}
.param lcross={2*xvia+w+(sqrt(2)-1)*(w+s)}
.param llead={30e-6+(nr_r-1)*(w+s)}
.param lturns={8*(sqrt(2)-1)*(nr_r*(d+w)+nr_r*(nr_r-1)*step)}
.param ltm2={lturns-(nr_r-1)*lcross+(nr_r < 1.5 ? 2*llead : 0)}
.param ltm1={(nr_r-1)*lcross+(nr_r < 1.5 ? 0 : 2*llead)}
.param nvia={floor((w+0.06e-6)/1.96e-6+1e-6)}
.param rvias={nr_r < 1.5 ? 0 : 2*nr_r*1.1/(nvia*nvia)}

* series branch
.param ls={2.25*1.2566370614359173e-6*nr_r*nr_r*davg/(1+3.55*fill)}
.param cs={3*(nr_r-1)*w*w*13e-6}

* oxide below the metal with the strip's edge fringe, then the substrate under the same area
* The substrate is a 30 um slab of 50 ohm cm, taking the shunt current to spread as deep as the 30 um it
* runs sideways to the ptap ring at the keep-out edge.
.param edge={0.77+1.06*pow((dout-d)/2/11.23e-6, 0.25)+1.06*sqrt(3e-6/11.23e-6)}
.param cox={8.8541878128e-12*4.1*(ltm2*w/11.23e-6+ltm1*w/6.43e-6+8*(sqrt(2)-1)*davg*edge)}
.param aeff={cox*11.23e-6/(8.8541878128e-12*4.1)}
.param csub={8.8541878128e-12*11.9*aeff/30e-6}
.param rsub={0.5*30e-6/aeff}

* TopMetal2 turns, TopMetal1 underpasses and leads, TopVia2 arrays
L1 LA 1 {ls}
R1 1 LB r={ltm2/(w-0.14e-6)*strip(rsh_tm2*3e-6*(1+3.8e-3*(temper-26.85)), 3e-6, f0)+
+ ltm1/(w-0.10e-6)*strip(rsh_tm1*2e-6*(1+3.7e-3*(temper-26.85)), 2e-6, f0)+rvias}
C1 LA LB {cs}

* shunt at each end
C2 LA 2 {cox/2}
C3 2 SUB {csub/2}
R2 2 SUB {2*rsub}
C4 LB 3 {cox/2}
C5 3 SUB {csub/2}
R3 3 SUB {2*rsub}
.ends inductor
