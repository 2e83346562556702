* MACRO UNDER TEST
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
Vdigital VDDD 0 {vddd}
Vtrim0 drive0 0 dc {vddd*bit(0)} pwl(0 0 1n {vddd*bit(0)})
Vtrim1 drive1 0 dc {vddd*bit(1)} pwl(0 0 1n {vddd*bit(1)})
Vtrim2 drive2 0 dc {vddd*bit(2)} pwl(0 0 1n {vddd*bit(2)})
Vtrim3 drive3 0 dc {vddd*bit(3)} pwl(0 0 1n {vddd*bit(3)})
Vtrim4 drive4 0 dc {vddd*bit(4)} pwl(0 0 1n {vddd*bit(4)})
Vtrim5 drive5 0 dc {vddd*bit(5)} pwl(0 0 1n {vddd*bit(5)})
Rtrim0 drive0 TRIM0 1k
Rtrim1 drive1 TRIM1 1k
Rtrim2 drive2 TRIM2 1k
Rtrim3 drive3 TRIM3 1k
Rtrim4 drive4 TRIM4 1k
Rtrim5 drive5 TRIM5 1k
Vpd drive_pd 0 0
Rpd drive_pd PD 1k
Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira
Cload VREF 0 10p

