* Test resistor model
.model rtest r(rsh={rsheet*corner_scale})
