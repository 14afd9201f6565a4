K{{i}}_{{j}}_{{s}} L{{i}}_{{s}} L{{j}}_{{s}} {{kc}}
