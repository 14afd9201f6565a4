R{{k}}_{{s}} l{{k}}_{{p}} a{{k}}_{{s}} {{r}}
VL{{k}}_{{s}} a{{k}}_{{s}} b{{k}}_{{s}} 0
L{{k}}_{{s}} b{{k}}_{{s}} c{{k}}_{{s}} {{l}}
IL{{k}}_{{s}} a{{k}}_{{s}} c{{k}}_{{s}} {{i}}
VE{{k}}_{{s}} c{{k}}_{{s}} l{{k}}_{{s}} {{e}}
