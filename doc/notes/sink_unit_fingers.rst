Sink units and the kit's finger model
=====================================

The first sink had one device a binary group, drawn as nf = k fingers of the
2/4 unit. In a code sweep of the sink bench the kit model gave one-finger and
two-finger devices a current a finger 8% lower at tt and 26% lower at ss_cold
than devices of four or more fingers, so bits 0 and 1 were far off their weight.

Every ratioed device of the bias chain and the sink is now the same one-finger
unit repeated as an instance array (MLF[99:0], ML5[31:0] and so on, and the 33
replica units in matramp_bias). The ratios are then exact whatever the model
does with fingers, and each unit draws its own mismatch. The code sweep of the
sink bench now gives a step within 0.1% of its mean at tt and ss_cold.
