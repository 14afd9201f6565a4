CC{{i}}_{{j}}_{{n}} l{{i}}_{{n}} l{{j}}_{{n}} {{c}}
