  {{driver}} u_drv{{k}} (.A(in{{k}}), .Y(bus{{k}}));
  {{receiver}} u_rcv{{k}} (.A(bus{{k}}), .Y(rx{{k}}));
