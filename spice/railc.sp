* railc: control window comparators

.subckt railc VDD VSS vctrl clk hi lo vpre

* ladder, 60 kOhm from VDD, 20 uA at 1.2 V
* Keep the total near 60 kOhm: vpre must settle into the 1 pF filter within 50 ns (15 kOhm x 1 pF).
XRtop vhi VDD VSS rppd w=1e-6 l=87.9e-6 b=0 m=1 $ 0.38 of the ladder, wide for ratio matching
XRup vpre vhi VSS rppd w=1e-6 l=19.46e-6 b=0 m=1 $ 0.085 of the ladder
XRdn vlo vpre VSS rppd w=1e-6 l=19.46e-6 b=0 m=1 $ 0.085 of the ladder
XRbot VSS vlo VSS rppd w=1e-6 l=104.2e-6 b=0 m=1 $ 0.45 of the ladder

* tap bypass and wires
XChi vhi VSS cap_cmim w=18e-6 l=18e-6 m=1 $ 0.5 pF holds the tap against comparator kickback
XClo vlo VSS cap_cmim w=18e-6 l=18e-6 m=1 $ 0.5 pF, as vhi
XCpre vpre VSS cparasitic C=5f $ wire to the preset switch
XCw vctrl VSS cparasitic C=5f $ wire from the filter

* window comparators, offset trim tied to the middle code
* Code 32 matches the comparator's fixed replica bank, so the trim adds no offset here.
Xhi VDD VSS clk vctrl vhi hi hi_b VSS VSS VSS VSS VSS VDD sacmp
Xlo VDD VSS clk vlo vctrl lo lo_b VSS VSS VSS VSS VSS VDD sacmp

.ends railc
