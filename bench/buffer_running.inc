* every node of the bias generator and the buffer started at its running level (instances xbias
* and xbuf on nbias), so that the operating point converges without the transient fallback; the
* bias start-up acts on an enable edge, so its zero-current state is also a dc solution
.nodeset v(xbias.ngate)=0.6 v(xbias.pgate)={vdd-0.8} v(xbias.idle)=0.02 v(nbias)={vdd-0.9}
+ v(xbuf.vbuf)={vdd} v(xbuf.tail)={vdd-0.4} v(xbuf.first)=0.6 v(xbuf.comp)=0.6 v(xbuf.mirror)=0.57
+ v(xbuf.vpre)={vdd-0.5} v(xbuf.prech)=0.02
