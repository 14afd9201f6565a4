  meas tran ts_a{{i}} trig v(in{{i}}) val={{vmid}} rise=1 targ v(out{{i}}) val={{settle_a}} {{edge_a}}=1
  meas tran ts_b{{i}} trig v(in{{i}}) val={{vmid}} fall=1 td={{t_second}} targ v(out{{i}}) val={{settle_b}} {{edge_b}}=1 td={{t_second}}
  meas tran tr_a{{i}} trig v(out{{i}}) val={{tr_a_from}} {{edge_a}}=1 targ v(out{{i}}) val={{tr_a_to}} {{edge_a}}=1
  meas tran tr_b{{i}} trig v(out{{i}}) val={{tr_b_from}} {{edge_b}}=1 td={{t_second}} targ v(out{{i}}) val={{tr_b_to}} {{edge_b}}=1 td={{t_second}}
  meas tran q_a{{i}} integ i(VIN{{i}}) from={{q_from}} to={{q_to}}
