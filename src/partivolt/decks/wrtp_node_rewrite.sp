VS{{k}}_{{n}} l{{k}}_{{n}} d{{k}}_{{n}} 0
C{{k}}_{{n}} d{{k}}_{{n}} 0 {{c}}
CC{{k}}_{{n}} l{{k}}_{{n}} r{{k}}_{{n}} {{cc}}
VR{{k}}_{{n}} r{{k}}_{{n}} 0 {{u}}
