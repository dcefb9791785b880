* int1, a small extraction with cfbtopn 3 fF over cfbtopp
.subckt int1 vinp vinn v2p v2n outp outn vcm vtop p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
X0 sump outp sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X1 sumn outn sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw0 sump vss 10e-15
Cw1 sumn vss 10e-15
Cw2 outp vss 11e-15
Cw3 outn vss 11e-15
Cw4 topp vss 12e-15
Cw5 topn vss 12e-15
Cw6 cintopp vss 13e-15
Cw7 cintopn vss 13e-15
Cw8 cinbotp vss 14e-15
Cw9 cinbotn vss 14e-15
Cw10 cfbtopp vss 15e-15
Cw11 cfbtopn vss 18e-15
Cw12 cfbbotp vss 16e-15
Cw13 cfbbotn vss 16e-15
Cw14 ownp vss 17e-15
Cw15 ownn vss 17e-15
Cw16 crossp vss 18e-15
Cw17 crossn vss 18e-15
Cw18 xampp_x1 vss 19e-15
Cw19 xampn_x1 vss 19e-15
Cw20 xampp_xp vss 20e-15
Cw21 xampn_xp vss 20e-15
Cw22 xampp_xn vss 21e-15
Cw23 xampn_xn vss 21e-15
Cw24 xampp_xps vss 22e-15
Cw25 xampn_xps vss 22e-15
Cw26 xampp_xns vss 23e-15
Cw27 xampn_xns vss 23e-15
Cw28 xampp_sn vss 24e-15
Cw29 xampn_sn vss 24e-15
Cw30 xampp_sp vss 25e-15
Cw31 xampn_sp vss 25e-15
Cw32 sump p2 0.5e-15
Cw33 sumn p2 0.5e-15
Cw34 outp p2 0.5e-15
Cw35 outn p2 0.5e-15
Cw36 topp p2 0.5e-15
Cw37 topn p2 0.5e-15
Cw38 cintopp p2 0.5e-15
Cw39 cintopn p2 0.5e-15
Cw40 cinbotp p2 0.5e-15
Cw41 cinbotn p2 0.5e-15
Cw42 cfbtopp p2 0.5e-15
Cw43 cfbtopn p2 0.5e-15
Cw44 cfbbotp p2 0.5e-15
Cw45 cfbbotn p2 0.5e-15
Cw46 ownp p2 0.5e-15
Cw47 ownn p2 0.5e-15
Cw48 crossp p2 0.5e-15
Cw49 crossn p2 0.5e-15
Cw50 xampp_x1 p2 0.5e-15
Cw51 xampn_x1 p2 0.5e-15
Cw52 xampp_xp p2 0.5e-15
Cw53 xampn_xp p2 0.5e-15
Cw54 xampp_xn p2 0.5e-15
Cw55 xampn_xn p2 0.5e-15
Cw56 xampp_xps p2 0.5e-15
Cw57 xampn_xps p2 0.5e-15
Cw58 xampp_xns p2 0.5e-15
Cw59 xampn_xns p2 0.5e-15
Cw60 xampp_sn p2 0.5e-15
Cw61 xampn_sn p2 0.5e-15
Cw62 xampp_sp p2 0.5e-15
Cw63 xampn_sp p2 0.5e-15
Cw64 sump outn 1.2e-15
Cw65 outp sumn 1.2e-15
Cw66 sumn sump 0.8e-15
.ends int1
