* ----------------------------------------------------------------------------
* coil.spice  bench model of the pick-up coil
* ----------------------------------------------------------------------------
* The EMF follows the bench node emf (volts against ground). Rc rises
* 0.34 %/K from 20 kohm at 25 C.
* The poles bench holds r_coil at 25 C through its instance temperature;
* every other bench leaves it at the corner's temperature.

.subckt coil a b emf
e_emf a x emf 0 1
l_coil x y 10u
r_coil y b r_coil_model 20k
.model r_coil_model r tc1=0.0034 tnom=25
.ends coil
