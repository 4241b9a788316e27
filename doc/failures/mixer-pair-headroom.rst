Mixer pair headroom at ss_cold
==============================

With a 30 um quad the quad sources sat at 0.37 V at ss_cold, because the
quad's VGS at L = 0.13 um and -20 C took 0.77 V of the 1.14 V supply. The gm
pair then had 1 mV of VDS - VDSAT margin against the 50 mV rule.

The quad is now 60 um wide and the gm pair 125 um at L = 0.2 um, whose VTH
sits below the minimum-length value. The quad sources rise to 0.45 V and the
pair keeps 85 mV at ss_cold (block bench with ideal virtual grounds).
