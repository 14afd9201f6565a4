R{{k}}_{{s}} l{{k}}_{{p}} a{{k}}_{{s}} {{r}}
L{{k}}_{{s}} a{{k}}_{{s}} l{{k}}_{{s}} {{l}}
