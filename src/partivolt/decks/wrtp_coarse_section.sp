R{{g}}_{{s}} u{{g}}_{{p}} u{{g}}_{{s}} {{r}}
