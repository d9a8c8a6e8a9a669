* Mikab under test at the nominal trim code, each output into 2 pF held at mid-rail through 1 kOhm

* trim pins driven from vdda through 1 kOhm, nominal code 18 (10010)
.param trim4=1 trim3=0 trim2=0 trim1=1 trim0=0
Etrim4 drive4 0 vdda 0 {trim4}
Etrim3 drive3 0 vdda 0 {trim3}
Etrim2 drive2 0 vdda 0 {trim2}
Etrim1 drive1 0 vdda 0 {trim1}
Etrim0 drive0 0 vdda 0 {trim0}
Rtrim4 drive4 trim4 1k
Rtrim3 drive3 trim3 1k
Rtrim2 drive2 trim2 1k
Rtrim1 drive1 trim1 1k
Rtrim0 drive0 trim0 1k

Xdut vdda 0 en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 ready mikab_bias
Cready ready 0 50f

* mid-rail follows the bench's supply source, not the block's pin
Emid mid 0 supply 0 0.5
Vsense0 isrc0 load0 0
Vsense1 isrc1 load1 0
Vsense2 isnk0 load2 0
Vsense3 isnk1 load3 0
Cload0 load0 0 2p
Cload1 load1 0 2p
Cload2 load2 0 2p
Cload3 load3 0 2p
Rload0 load0 mid 1k
Rload1 load1 mid 1k
Rload2 load2 mid 1k
Rload3 load3 mid 1k
