* LOGIC DRIVERS
* bench stimulus with the output resistance and edge of a small logic gate
.subckt enable_drive VSS EN
ven src VSS pwl(0 0 {t_enable} 0 {t_enable + 2n} {vdd})
ren src EN 1k
.ends enable_drive

* the parameter code sets the five bits
.subckt code_drive VSS C4 C3 C2 C1 C0
vc4 s4 VSS {vdd * floor(code / 16)}
vc3 s3 VSS {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc2 s2 VSS {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc1 s1 VSS {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc0 s0 VSS {vdd * (code - 2 * floor(code / 2))}
rc4 s4 C4 1k
rc3 s3 C3 1k
rc2 s2 C2 1k
rc1 s1 C1 1k
rc0 s0 C0 1k
.ends code_drive
