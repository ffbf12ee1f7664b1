* HELD CODE
* The deck sets .param code; each bit drives a true and a complement line.
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
Vc4 c4 vss {vdd*b4}
Vc3 c3 vss {vdd*b3}
Vc2 c2 vss {vdd*b2}
Vc1 c1 vss {vdd*b1}
Vc0 c0 vss {vdd*b0}
Vb4 cb4 vss {vdd*(1-b4)}
Vb3 cb3 vss {vdd*(1-b3)}
Vb2 cb2 vss {vdd*(1-b2)}
Vb1 cb1 vss {vdd*(1-b1)}
Vb0 cb0 vss {vdd*(1-b0)}
