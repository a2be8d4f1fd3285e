# ----------------------------------------------------------------------------
# objects.mk  Verilated model objects for linking elsewhere
# ----------------------------------------------------------------------------

include Vfirmware_top.mk

model.objects: $(VK_USER_OBJS) $(VK_GLOBAL_OBJS) $(VM_PREFIX)__ALL.a
	echo $^ $(LDFLAGS) $(LDLIBS) > $@
