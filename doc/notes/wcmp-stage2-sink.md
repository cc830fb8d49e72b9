# Comparator second stage unbalanced

The second-stage sink was drawn at half its intended width (HV NMOS 10 um instead of 20 um at
L = 4 um). Its source device is a quarter of the load, so at balance it delivered twice the sink
current and the output was already high with the inputs equal. This showed up as delays near
zero at tt and negative delays at fast_hot. After the correction the DC transfer switched
within 0.5 mV of the crossing at tt and fast_hot.
