.subckt {{ name }} DA DB GA GB S B
XA DA GA S B {{ device }} w={{ "%.4g" % (2 * w * units) }}u l={{ l }}u ng={{ 2 * units }}
XB DB GB S B {{ device }} w={{ "%.4g" % (2 * w * units) }}u l={{ l }}u ng={{ 2 * units }}
XD1 S S S B {{ device }} w={{ w }}u l={{ l }}u ng=1
XD2 S S S B {{ device }} w={{ w }}u l={{ l }}u ng=1
.ends
