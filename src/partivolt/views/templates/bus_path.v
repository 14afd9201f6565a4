// {{title}}
// Written by partivolt; cells from {{library}}.
// Bus line {{victim}} carries the path: in{{victim}} -> {{driver}} -> bus{{victim}} -> {{receiver}} -> NAND2_X1 (B = en) -> BUF_X1 -> out.
// The other lines are driven and received the same way, so their nets exist for the SPEF's coupling caps.
module {{top}} ({{ports}});
{{declarations}}
{{bus_instances}}
  NAND2_X1 u_nand (.A(rx{{victim}}), .B(en), .Y(n_nand));
  BUF_X1 u_buf (.A(n_nand), .X(out));
endmodule
