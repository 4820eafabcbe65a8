* Latch held still in integration, for the .noise estimate of its own input-referred noise
* STROBE is high and OP and ON are held at rail - drop, where the input pair's current
* still runs through the cross-coupled NMOS and the cross-coupled PMOS are off. The pair's
* differential current is read through the hold sources as v(sense,senseref), 1 V per A.
* The deck sets rail and drop, drives node common, and takes vnoise as the noise input.
vnoise heldp common dc 0 ac 1
vstrobeon strobeon 0 {rail}
xheld vdd 0 heldp common strobeon heldout bor_latch
xheldload heldout 0 cparasitic c=5f
vhold hold 0 {rail-drop}
vholdp xheld.op hold 0
vholdn xheld.on hold 0
hsense sense 0 vholdp 1
hsenseref senseref 0 vholdn 1
