- {{pin}} + NET {{net}} + DIRECTION {{direction}} + USE SIGNAL + LAYER {{layer}} ( -{{half}} -{{half}} ) ( {{half}} {{half}} ) + FIXED ( {{x}} {{y}} ) N ;
