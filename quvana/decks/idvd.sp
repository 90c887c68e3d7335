* {{ title }}: Id-Vd at {{ temperature }} C
{% set held, held_values, swept, swept_values = "gate", gate_values, "drain", drain_values %}
{% include "device_sweep.sp" %}
