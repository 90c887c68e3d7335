* {{ title }}: Id-Vg at {{ temperature }} C
{% set held, held_values, swept, swept_values = "drain", drain_values, "gate", gate_values %}
{% include "device_sweep.sp" %}
