CG{{g}}_{{n}} u{{g}}_{{n}} 0 {{c}}
IR{{g}}_{{n}} u{{g}}_{{n}} 0 {{r}}
EU{{g}}_{{n}} e{{g}}_{{n}} 0 u{{g}}_{{n}} 0 1
VD{{g}}_{{n}} e{{g}}_{{n}} f{{g}}_{{n}} 0
CD{{g}}_{{n}} f{{g}}_{{n}} 0 {{cref}}
