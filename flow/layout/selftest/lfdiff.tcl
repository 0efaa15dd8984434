# lfdiff layout (self-test cell of the layout flow): table of rows, bottom to top.
lay::begin lfdiff_raw
lay::row nmos {DUMMY:XM1 XM1 XM3 XM2 DUMMY:XM2}
lay::row pmos {XM4 XM5}
lay::row cap  {XC1}
lay::finish lfdiff_raw lfdiff [dict get $::blk pins]
