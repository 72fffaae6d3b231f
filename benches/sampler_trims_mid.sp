* both sampler trims held at their middle code, 16
vstrim0_4 strim0_4 0 {vdd}
vstrim0_3 strim0_3 0 0
vstrim0_2 strim0_2 0 0
vstrim0_1 strim0_1 0 0
vstrim0_0 strim0_0 0 0
vstrim1_4 strim1_4 0 {vdd}
vstrim1_3 strim1_3 0 0
vstrim1_2 strim1_2 0 0
vstrim1_1 strim1_1 0 0
vstrim1_0 strim1_0 0 0
