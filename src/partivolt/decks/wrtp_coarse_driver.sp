VG{{g}} gd{{g}} 0 {{gpwl}}
BG{{g}} u{{g}}_0 0 I=v(gd{{g}})*v(u{{g}}_0)
RLEAK{{g}} u{{g}}_0 0 {{rleak}}
