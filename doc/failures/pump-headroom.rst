Pump headroom at ss_cold
========================

With standard pfet_01v8 output switches of 10 um, the pump delivered only 157 uA into 1.84 V from 1.1 V at ss and 0 C (pump bench), below the 180 uA design target. The delivering switch has only VIN of gate drive, and its threshold rises at ss and 0 C. The switches are now pfet_01v8_lvt, 8 um by 0.35 um, and the pump delivers 229 uA there.
