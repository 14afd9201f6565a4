VIN{{k}} in{{k}} 0 {{ramp}}
RSRCS{{k}} in{{k}} {{spef_driver}} {{r_source}}
RSRCF{{k}} in{{k}} l{{k}}_0 {{r_source}}
CLDS{{k}} {{spef_load}} 0 {{c_load}}
CLDF{{k}} l{{k}}_{{segments}} 0 {{c_load}}
