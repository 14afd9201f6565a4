VS{{k}}_{{n}} l{{k}}_{{n}} d{{k}}_{{n}} 0
C{{k}}_{{n}} d{{k}}_{{n}} 0 {{c}}
IJ{{k}}_{{n}} l{{k}}_{{n}} 0 {{j}}
