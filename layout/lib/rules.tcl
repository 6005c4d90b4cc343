# KIT RULES
# Values in um from the SG13G2 Layout Rules, named as the rules are. Scripts
# read them through [rule NAME], so a misspelt name stops the build.

array set kit_rules {
    Act.b   0.21
    Cnt.a   0.16
    Cnt.b   0.18
    Cnt.c   0.07
    Cnt.d   0.07
    Cnt.f   0.11
    Gat.c   0.18
    M1.a    0.16
    M1.b    0.18
    M1.c1   0.05
    M1.e    0.22
    M2.c1   0.05
    Mn.a    0.20
    Mn.b    0.21
    Mn.e    0.24
    NW.a    0.62
    NW.c1   0.62
    NW.d1   0.62
    NW.e    0.24
    NW.e1   0.62
    NW.f1   0.62
    pSD.d   0.18
    Sal.a   0.42
    Sal.b   0.42
    Sal.c   0.20
    Sal.d   0.20
    Sal.e   0.20
    Slt.c   30.0
    V1.a    0.19
    V1.b    0.22
    V1.c1   0.05
}

proc rule {name} {
    global kit_rules
    if {![info exists kit_rules($name)]} {
        error "no kit rule named $name in layout/lib/rules.tcl"
    }
    return $kit_rules($name)
}
