VIN{{k}} in{{k}} 0 {{ramp}}
XDRV{{k}} in{{k}} l{{k}}_0 vdd vss vdd vss INV_X1
XRCV{{k}} l{{k}}_{{segments}} rx{{k}} vdd vss vdd vss INV_X1
{{load}}
