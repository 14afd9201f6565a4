VIN{{k}} in{{k}} 0 {{ramp}}
XDRV{{k}} in{{k}} l{{k}}_0 vdd vss vdd vss {{driver}}
XRCV{{k}} l{{k}}_{{segments}} rx{{k}} vdd vss vdd vss {{receiver}}
{{load}}
