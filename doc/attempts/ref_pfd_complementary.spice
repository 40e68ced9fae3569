* complementary two-stage pfd receiver (hand runs only)

.subckt ref_pfd_complementary VDD VSS in out

* half-supply reference
XRH1 VDD half VSS rhigh w=0.5e-6 l=100e-6 m=1 b=0
XRH2 half VSS VSS rhigh w=0.5e-6 l=100e-6 m=1 b=0
XMCH VSS half VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1

* bias diode and its PMOS copy
XRB VDD nb VSS rppd w=0.5e-6 l=120.0e-6 m=1 b=0
XMB nb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMBP pb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMPB pb pb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* NMOS first stage, diode loads
XTN1 sn1 nb VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XN1a x1m in sn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN1b x1p half sn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL1a x1m x1m VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XL1b x1p x1p VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XR1 x1m x1p VSS rppd w=0.5e-6 l=19e-6 m=1 b=0

* NMOS second stage into z
XTN2 sn2 nb VSS VSS sg13_lv_nmos w=4.0u l=0.5u ng=1 m=1
XN2a e2 x1p sn2 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XN2b z x1m sn2 VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
XM2a e2 e2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XM2b z e2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1

* PMOS first stage, diode loads
XTP1 sp1 pb VDD VDD sg13_lv_pmos w=2.0u l=0.5u ng=1 m=1
XP1a y1m in sp1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP1b y1p half sp1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XQ1a y1m y1m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQ1b y1p y1p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR2 y1m y1p VSS rppd w=0.5e-6 l=19e-6 m=1 b=0

* PMOS second stage into z
XTP2 sp2 pb VDD VDD sg13_lv_pmos w=8.0u l=0.5u ng=1 m=1
XP2a f2 y1p sp2 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XP2b z y1m sp2 VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XQ2a f2 f2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XQ2b z f2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* restore z
XMI1P zb z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMI1N zb z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI2P out zb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMI2N out zb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCW out VSS cparasitic C=10f
.ends ref_pfd_complementary
