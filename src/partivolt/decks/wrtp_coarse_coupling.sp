CC{{g}}_{{n}} u{{g}}_{{n}} u{{h}}_{{n}} {{c}}
