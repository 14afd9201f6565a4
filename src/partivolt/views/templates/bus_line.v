  INV_X1 u_drv{{k}} (.A(in{{k}}), .Y(bus{{k}}));
  INV_X1 u_rcv{{k}} (.A(bus{{k}}), .Y(rx{{k}}));
