R{{k}}_{{s}} l{{k}}_{{p}} l{{k}}_{{s}} {{r}}
