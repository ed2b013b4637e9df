* juradm summing resistors and integrating capacitor
.subckt juradm_rc VIN FB X VINT VSS

* Rin, 8 x 7.5 kOhm rppd
* w = 1 um keeps the rppd body mismatch well under the offset budget; each
* segment is 28.92 um long for 7.5 kOhm at typical with its heads.
xrin1 VIN rin1 VSS rppd w=1u l=28.92u
xrin2 rin1 rin2 VSS rppd w=1u l=28.92u
xrin3 rin2 rin3 VSS rppd w=1u l=28.92u
xrin4 rin3 rin4 VSS rppd w=1u l=28.92u
xrin5 rin4 rin5 VSS rppd w=1u l=28.92u
xrin6 rin5 rin6 VSS rppd w=1u l=28.92u
xrin7 rin6 rin7 VSS rppd w=1u l=28.92u
xrin8 rin7 X VSS rppd w=1u l=28.92u

* Rfb, interleaved with Rin
xrfb1 FB rfb1 VSS rppd w=1u l=28.92u
xrfb2 rfb1 rfb2 VSS rppd w=1u l=28.92u
xrfb3 rfb2 rfb3 VSS rppd w=1u l=28.92u
xrfb4 rfb3 rfb4 VSS rppd w=1u l=28.92u
xrfb5 rfb4 rfb5 VSS rppd w=1u l=28.92u
xrfb6 rfb5 rfb6 VSS rppd w=1u l=28.92u
xrfb7 rfb6 rfb7 VSS rppd w=1u l=28.92u
xrfb8 rfb7 X VSS rppd w=1u l=28.92u

* end dummies
xdummy1 VSS VSS VSS rppd w=1u l=28.92u
xdummy2 VSS VSS VSS rppd w=1u l=28.92u

* Cint, 1.8 pF, top plate on X
* 34.6 um square at 1.5 fF/um2 sets Rfb*Cint = 108 ns for f0 near 37 MHz.
xcint X VINT cap_cmim w=34.6u l=34.6u
.ends juradm_rc
