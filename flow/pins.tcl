# PIN PLACEMENT
# The register port faces the host logic on the left, and the analog controls, the clocks and LDW
# face the PLL's blocks on the right.
proc port_names { pattern } {
  set names {}
  foreach port [get_ports $pattern] {
    lappend names [get_name $port]
  }
  return $names
}

set_io_pin_constraint -region left:* -pin_names [port_names {addr[*] wdata[*] we rdata[*] lock lol rst_n}]
set_io_pin_constraint -region right:* -pin_names [port_names {clk_ref fb ldw band[*] trim[*] n[*] fs en pfd_en pre_en pre_sel[*] clk_en}]
