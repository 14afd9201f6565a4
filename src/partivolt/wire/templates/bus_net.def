- {{net}} ( PIN {{pin_in}} ) ( PIN {{pin_out}} ) + USE SIGNAL
  + ROUTED {{layer}} ( 0 {{y}} 0 ) ( {{x1}} * 0 ) ;
