VIN{{k}} in{{k}} 0 {{ramp}}
XDRV{{k}} in{{k}} l{{k}}_0 vdd vss vdd vss {{driver}}
XRCV{{k}} l{{k}}_{{segments}} out{{k}} vdd vss vdd vss {{receiver}}
CLOAD{{k}} out{{k}} 0 {{c_load}}
