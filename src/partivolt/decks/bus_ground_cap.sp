CG{{k}}_{{n}} l{{k}}_{{n}} 0 {{c}}
