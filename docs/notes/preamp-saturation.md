# Preamp input devices in triode when fully steered

A unit fully steered at the common mode +-0.2 V sends both tails' 80 uA into one output node. With
PMOS diodes across the outputs as the only clamp, the low node fell to 0.56 V while the conducting
pair's source sat at 0.48 V, so the input devices were 62 mV short of saturation (bench `preamp`,
tt). A diode clamp across the outputs can only pass what the high node's own load supplies, about
27 uA, and needs 0.53 V across it to do so.

Fix: each output has an NMOS follower from VDDP whose gate is the other output. At balance its gate
and source are equal, so it draws nothing and costs neither gain nor matching; fully steered, it holds
the low node about one threshold below the high node. The saturation margin is now +123 mV at tt.
